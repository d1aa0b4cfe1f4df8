// Phase generator reset test

`timescale 1ns / 1ps

module phase_gen_reset;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic [6:0] therm = 7'b0110111;
    wire p1, int1_p1_b, int2_p1_b, p1e, int1_p1e_b, int2_p1e_b;
    wire p2, int1_p2_b, int2_p2_b, p2e, int1_p2e_b, int2_p2e_b;
    wire chop, chop_b, chop_straight, chop_straight_b, chop_cross, chop_cross_b;
    wire clear, clear_b, strobe;
    wire [2:0] code;
    logic previous_chop;
    realtime release_time, clear_fall;
    int failures = 0;
    int unknown_outputs = 0;

    phase_gen dut (.*);

    always #31.25 clk = ~clk;

    // Fail on any unknown output
    task automatic check_known(input string label);
        logic [23:0] outputs;
        outputs = {p1, int1_p1_b, int2_p1_b, p1e, int1_p1e_b, int2_p1e_b,
                   p2, int1_p2_b, int2_p2_b, p2e, int1_p2e_b, int2_p2e_b, chop, chop_b,
                   chop_straight, chop_straight_b, chop_cross, chop_cross_b, clear, clear_b, strobe, code};
        foreach (outputs[i])
            if (outputs[i] !== 1'b0 && outputs[i] !== 1'b1)
                unknown_outputs++;
        if ((^outputs) === 1'bx) begin
            $display("phase_gen_reset: FAIL unknown output %s at %t", label, $time);
            failures++;
        end
    endtask

    // Fail unless the top-plate chopper's halves follow chop
    task automatic check_halves(input string label);
        if (chop_straight !== chop || chop_straight_b !== ~chop || chop_cross !== ~chop || chop_cross_b !== chop) begin
            $display("phase_gen_reset: FAIL chopper halves %b%b%b%b against chop %b %s at %t",
                     chop_straight, chop_straight_b, chop_cross, chop_cross_b, chop, label, $time);
            failures++;
        end
    endtask

    // Fail unless the registers hold their reset values
    task automatic check_cleared(input string label);
        if (chop !== 1'b0 || chop_b !== 1'b1 || code !== 3'd0 || clear !== 1'b1 || clear_b !== 1'b0) begin
            $display("phase_gen_reset: FAIL registers not cleared %s at %t", label, $time);
            failures++;
        end
    endtask

    initial begin
        $timeformat(-9, 1, " ns", 0);
        $display("phase_gen_reset: reset asserted");

        // Check during reset after the phases have settled
        repeat (2) @(posedge clk);
        #20;
        check_known("in reset");
        check_cleared("in reset");
        check_halves("in reset");

        // Check that the phases keep running in reset
        @(negedge clk);
        #20;
        check_known("in phase 2 of reset");
        check_cleared("in phase 2 of reset");
        check_halves("in phase 2 of reset");
        if (p2 !== 1'b1 || p1 !== 1'b0) begin
            $display("phase_gen_reset: FAIL phases stopped in reset at %t", $time);
            failures++;
        end

        // Release the reset and let the code pass through
        @(posedge clk);
        #10 rst_n = 1'b1;
        release_time = $realtime;
        $display("phase_gen_reset: reset released");

        // Check that clear falls just after a phase 1 has begun, within two clocks
        @(negedge clear);
        clear_fall = $realtime;
        #0.5;
        if (p1e !== 1'b1 || p2e !== 1'b0 || clear_b !== 1'b1) begin
            $display("phase_gen_reset: FAIL clear fell outside phase 1 at %t", clear_fall);
            failures++;
        end
        if (clear_fall - release_time > 2 * 62.5) begin
            $display("phase_gen_reset: FAIL clear held until %t", clear_fall);
            failures++;
        end
        $display("phase_gen_reset: clear released at %t", clear_fall);
        repeat (2) @(posedge clk);
        #20;
        check_known("after reset");
        check_halves("after reset");
        if (code !== 3'd5) begin
            $display("phase_gen_reset: FAIL code %0d after reset", code);
            failures++;
        end

        // Check that chop toggles once a clock
        previous_chop = chop;
        @(posedge clk);
        #20;
        if (chop === previous_chop || chop_b !== ~chop) begin
            $display("phase_gen_reset: FAIL chop stuck at %b after reset", chop);
            failures++;
        end
        check_known("after chop toggled");
        check_halves("after chop toggled");

        // Assert the reset again in the middle of phase 1
        rst_n = 1'b0;
        #1;
        check_known("on a second reset");
        check_cleared("on a second reset");
        check_halves("on a second reset");

        // Report the figures, then fail the run on any failed check
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "phase_gen_reset: %0d failures", failures);
        $display("phase_gen_reset: PASS");
        $finish;
    end

endmodule
