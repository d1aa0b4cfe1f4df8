// lasso-notch model testbench

module model_bench (
    input logic clock
);

    localparam real PI = 3.141592653589793;
    localparam real FULL_SCALE_STEPS = 3.5;

    logic reset;
    real u;
    longint seed;

    real int1_dc_gain, int1_residual, int1_clip, int1_ktc_sigma, int1_amplifier_sigma;
    real int1_input_weight, int1_x2_weight, int1_own_weight, int1_load_ratio;
    real int2_dc_gain, int2_residual, int2_clip, int2_ktc_sigma, int2_amplifier_sigma;
    real int2_input_weight, int2_x1_weight, int2_load_ratio;
    real int1_dac_weight [7];
    real int2_dac_weight [7];
    real comparator_offset [7];

    real x1, x2;
    logic [2:0] code;

    real level_dbfs, amplitude, x1_peak, x2_peak;
    int tone_bin, count, warmup, file;
    int falling_edges;
    string codes_path;

    lasso_notch_model dut (.*);

    // Read one real plusarg, or stop
    function automatic real required(string name);
        real value;
        if (!$value$plusargs({name, "=%f"}, value))
            $fatal(1, "model_bench: plusarg +%s= is missing", name);
        return value;
    endfunction

    // Read the parameters
    initial begin
        int1_dc_gain = required("int1_dc_gain");
        int1_residual = required("int1_residual");
        int1_clip = required("int1_clip");
        int1_ktc_sigma = required("int1_ktc_sigma");
        int1_amplifier_sigma = required("int1_amplifier_sigma");
        int1_input_weight = required("int1_input_weight");
        int1_x2_weight = required("int1_x2_weight");
        int1_own_weight = required("int1_own_weight");
        int1_load_ratio = required("int1_load_ratio");
        int2_dc_gain = required("int2_dc_gain");
        int2_residual = required("int2_residual");
        int2_clip = required("int2_clip");
        int2_ktc_sigma = required("int2_ktc_sigma");
        int2_amplifier_sigma = required("int2_amplifier_sigma");
        int2_input_weight = required("int2_input_weight");
        int2_x1_weight = required("int2_x1_weight");
        int2_load_ratio = required("int2_load_ratio");
        for (int k = 0; k < 7; k++) begin
            int1_dac_weight[k] = required($sformatf("int1_dac_weight%0d", k));
            int2_dac_weight[k] = required($sformatf("int2_dac_weight%0d", k));
            comparator_offset[k] = required($sformatf("comparator_offset%0d", k));
        end
        level_dbfs = required("level_dbfs");
        seed = longint'(required("seed"));
        tone_bin = int'(required("tone_bin"));
        count = int'(required("count"));
        warmup = int'(required("warmup"));
        if (!$value$plusargs("codes=%s", codes_path))
            $fatal(1, "model_bench: plusarg +codes= is missing");

        // Open the code file
        amplitude = FULL_SCALE_STEPS * 10.0 ** (level_dbfs / 20.0);
        file = $fopen(codes_path, "w");
        if (file == 0)
            $fatal(1, "model_bench: cannot write %s", codes_path);
        $fwrite(file, "# lasso-notch codes %0d\n", count);
        x1_peak = 0.0;
        x2_peak = 0.0;
        falling_edges = 0;
        reset = 1'b1;
        u = 0.0;
    end

    // Step the tone and write the codes
    // model_main.cpp toggles the clock, so the bench needs no timing. The second falling
    // edge releases reset and sets the first input sample. Each later one writes the
    // code that the rising edge before it registered and sets the next sample.
    always @(negedge clock) begin
        falling_edges <= falling_edges + 1;
        if (falling_edges == 1)
            reset <= 1'b0;
        if (falling_edges >= 1)
            u <= amplitude * $sin(2.0 * PI * real'(tone_bin) * real'(falling_edges - 1) / real'(count));
        if (falling_edges >= warmup + 2) begin
            $fwrite(file, "%0d\n", code);
            x1_peak <= (x1 > x1_peak) ? x1 : (-x1 > x1_peak) ? -x1 : x1_peak;
            x2_peak <= (x2 > x2_peak) ? x2 : (-x2 > x2_peak) ? -x2 : x2_peak;
        end
        if (falling_edges == warmup + count + 1)
            $finish;
    end

    // Close the code file
    final begin
        $fclose(file);
        $display("model_bench: %0d codes at %.2f dBFS, x1 peak %.3f steps, x2 peak %.3f steps",
                 count, level_dbfs, x1_peak, x2_peak);
    end

endmodule
