// Capacitor DAC model

module dac (
    input  logic [6:0] therm,
    input  real        weight [7],
    output real        level
);

    // Sum element charges
    // Element k moves weight[k] steps up when its bit is set and down when it is clear.
    always_comb begin
        level = 0.0;
        for (int k = 0; k < 7; k++)
            level += therm[k] ? weight[k] : -weight[k];
    end

endmodule
