// Seven-comparator flash quantizer model

module quantizer (
    input  real        level,
    input  real        offset [7],
    output logic [6:0] therm
);

    // Compare with thresholds at -3 to +3 steps
    always_comb begin
        for (int k = 0; k < 7; k++)
            therm[k] = level > real'(k - 3) + offset[k];
    end

endmodule
