// Phase generator logic testbench

`timescale 1ns / 1ps

module phase_gen_bench;

    localparam realtime CLOCK_PERIOD = 62.5;
    localparam int REPORT_EVERY = 32;

    typedef enum int {
        KNOWN_OUTPUTS,
        PHASES_FOLLOW_THE_CLOCK,
        PHASE_COMPLEMENTS,
        STROBE_FOLLOWS_PHASE_2,
        CHOP_COMPLEMENT,
        ONE_HALF_ON,
        HALF_COMPLEMENTS,
        CLEAR_COMPLEMENT,
        CLEAR_IN_RESET,
        REGISTERS_IN_RESET,
        CODE,
        CHOP_TOGGLES_EVERY_CLOCK,
        NON_OVERLAP,
        PHASE_1_EARLY_LEAD,
        PHASE_2_EARLY_LEAD,
        STROBE_AFTER_PHASE_2,
        HALVES_OFF_IN_THE_BLANK,
        CHOP_EDGE_AFTER_A_BLANK,
        CLEAR_ASSERTED_IN_RESET,
        CLEAR_RELEASED_IN_PHASE_1,
        CLEAR_RELEASED_WITHIN_TWO_CLOCKS,
        CHECK_COUNT
    } check_id;

    string check_names[CHECK_COUNT] = '{
        "known outputs",
        "phases follow the clock",
        "phase complements",
        "strobe follows phase 2",
        "chop complement",
        "one half on",
        "half complements",
        "clear complement",
        "clear in reset",
        "registers in reset",
        "code",
        "chop toggles every clock",
        "non-overlap",
        "phase 1 early lead",
        "phase 2 early lead",
        "strobe after phase 2",
        "halves off in the blank",
        "chop edge after a blank",
        "clear asserted in reset",
        "clear released in phase 1",
        "clear released within two clocks"
    };

    logic clk = 1'b0;
    logic rst_n;
    logic [6:0] therm = '0;
    wire p1, int1_p1_b, int2_p1_b, p1e, int1_p1e_b, int2_p1e_b;
    wire p2, int1_p2_b, int2_p2_b, p2e, int1_p2e_b, int2_p2e_b;
    wire chop, chop_b, chop_straight, chop_straight_b, chop_cross, chop_cross_b;
    wire clear, clear_b, strobe;
    wire [2:0] code;

    int failures = 0;
    int runs[CHECK_COUNT];
    int misses[CHECK_COUNT];
    int clocks = 0;
    int resets = 0;
    int releases = 0;
    int clear_falls = 0;
    int chop_edges = 0;
    int blanks = 0;
    int blanks_since_chop_edge = 0;
    int chop_edges_since_sample = 0;
    logic [2:0] expected_code = '0;
    logic code_expected = 1'b0;
    logic previous_chop;
    logic chop_window = 1'b0;
    logic halves_off_in_blank = 1'b0;
    logic in_blank = 1'b0;
    realtime release_time;
    realtime phase1_start = 0;

    phase_gen dut (.*);

    always #(CLOCK_PERIOD / 2) clk = ~clk;

    // Count a check and report it when it fails
    task automatic check(input check_id id, input logic condition, input string detail);
        runs[id]++;
        if (condition !== 1'b1) begin
            failures++;
            misses[id]++;
            if (misses[id] <= 5)
                $display("logic_bench: FAIL %s: %s at %t", check_names[id], detail, $realtime);
        end
    endtask

    // Check the lines settled between edges
    task automatic check_settled();
        logic [23:0] outputs;
        outputs = {p1, int1_p1_b, int2_p1_b, p1e, int1_p1e_b, int2_p1e_b,
                   p2, int1_p2_b, int2_p2_b, p2e, int1_p2e_b, int2_p2e_b, chop, chop_b,
                   chop_straight, chop_straight_b, chop_cross, chop_cross_b, clear, clear_b, strobe, code};
        check(KNOWN_OUTPUTS, (^outputs) !== 1'bx, $sformatf("outputs %b", outputs));

        check(PHASES_FOLLOW_THE_CLOCK, p1 === clk && p1e === clk && p2 === ~clk && p2e === ~clk,
              $sformatf("clk %b p1 %b p1e %b p2 %b p2e %b", clk, p1, p1e, p2, p2e));
        check(PHASE_COMPLEMENTS,
              int1_p1_b === ~p1 && int2_p1_b === ~p1 && int1_p1e_b === ~p1e && int2_p1e_b === ~p1e &&
              int1_p2_b === ~p2 && int2_p2_b === ~p2 && int1_p2e_b === ~p2e && int2_p2e_b === ~p2e,
              $sformatf("p1 %b%b%b p1e %b%b%b p2 %b%b%b p2e %b%b%b", p1, int1_p1_b, int2_p1_b,
                        p1e, int1_p1e_b, int2_p1e_b, p2, int1_p2_b, int2_p2_b, p2e, int1_p2e_b, int2_p2e_b));
        check(STROBE_FOLLOWS_PHASE_2, strobe === ~p2, $sformatf("strobe %b p2 %b", strobe, p2));

        check(CHOP_COMPLEMENT, chop_b === ~chop, $sformatf("chop %b chop_b %b", chop, chop_b));
        check(ONE_HALF_ON, chop_straight === chop && chop_cross === ~chop,
              $sformatf("straight %b cross %b chop %b", chop_straight, chop_cross, chop));
        check(HALF_COMPLEMENTS, chop_straight_b === ~chop_straight && chop_cross_b === ~chop_cross,
              $sformatf("straight %b%b cross %b%b", chop_straight, chop_straight_b, chop_cross, chop_cross_b));
        check(CLEAR_COMPLEMENT, clear_b === ~clear, $sformatf("clear %b clear_b %b", clear, clear_b));

        if (rst_n === 1'b0) begin
            check(CLEAR_IN_RESET, clear === 1'b1, "clear low while rst_n is low");
            check(REGISTERS_IN_RESET, chop === 1'b0 && code === 3'd0,
                  $sformatf("chop %b code %0d", chop, code));
        end

        if (code_expected)
            check(CODE, code === expected_code,
                  $sformatf("code %0d against %0d ones latched", code, expected_code));
    endtask

    // Check that chop moved exactly once since the last phase 1
    task automatic check_chop_toggle();
        if (chop_window)
            check(CHOP_TOGGLES_EVERY_CLOCK, chop !== previous_chop && chop_edges_since_sample == 1,
                  $sformatf("chop %b after %b with %0d edges", chop, previous_chop, chop_edges_since_sample));
        previous_chop = chop;
        chop_edges_since_sample = 0;
        chop_window = rst_n === 1'b1;
    endtask

    // Never let the two phases be high together
    always @(p1 or p1e or p2 or p2e)
        check(NON_OVERLAP, !((p1 === 1'b1 || p1e === 1'b1) && (p2 === 1'b1 || p2e === 1'b1)),
              $sformatf("p1 %b p1e %b p2 %b p2e %b", p1, p1e, p2, p2e));

    // Check that each early phase falls first.
    // The kit's functional models give combinational cells no delay, so both phases of a
    // line move in the same time step. Icarus wakes these watchers in the order the edges
    // pass through the cells, which puts the early phase first by the two delay cells.
    always @(negedge p1)
        check(PHASE_1_EARLY_LEAD, p1e === 1'b0, "p1 fell while p1e was high");

    always @(negedge p2)
        check(PHASE_2_EARLY_LEAD, p2e === 1'b0, "p2 fell while p2e was high");

    // Check that the strobe rises after phase 2 has fallen
    always @(posedge strobe)
        check(STROBE_AFTER_PHASE_2, p2 === 1'b0 && p2e === 1'b0 && p1e === 1'b0,
              $sformatf("p2 %b p2e %b p1e %b", p2, p2e, p1e));

    // Mark the start of each phase 1
    always @(posedge p1e)
        phase1_start = $realtime;

    // Check that both halves are off in each blank
    always @(chop_straight or chop_straight_b or chop_cross or chop_cross_b)
        if (dut.blank === 1'b1 && chop_straight === 1'b0 && chop_straight_b === 1'b1 &&
            chop_cross === 1'b0 && chop_cross_b === 1'b1)
            halves_off_in_blank = 1'b1;

    always @(posedge dut.blank) begin
        in_blank = 1'b1;
        blanks++;
        blanks_since_chop_edge++;
    end

    always @(negedge dut.blank)
        if (in_blank) begin
            check(HALVES_OFF_IN_THE_BLANK, halves_off_in_blank, "a half stayed on through the blank");
            halves_off_in_blank = 1'b0;
            in_blank = 1'b0;
        end

    // Check that each chop edge follows one blank and stays out of phase 2.
    // The blank has no width in the functional models, and the chop register's unit delay
    // places the edge 1 ns after it. The edge's place inside the blank is a timing relation
    // that the phases bench measures in ngspice.
    always @(chop) begin
        chop_edges++;
        chop_edges_since_sample++;
        if (rst_n === 1'b1)
            check(CHOP_EDGE_AFTER_A_BLANK, blanks_since_chop_edge == 1 && p2 === 1'b0 && p2e === 1'b0,
                  $sformatf("%0d blanks since the last edge, p2 %b p2e %b", blanks_since_chop_edge, p2, p2e));
        blanks_since_chop_edge = 0;
    end

    // Check that clear is asserted only by the reset
    always @(posedge clear)
        check(CLEAR_ASSERTED_IN_RESET, rst_n === 1'b0, "clear rose with rst_n high");

    // Check that clear is released at the start of a phase 1
    always @(negedge clear) begin
        clear_falls++;
        check(CLEAR_RELEASED_IN_PHASE_1,
              rst_n === 1'b1 && p1e === 1'b1 && p2e === 1'b0 && $realtime - phase1_start < CLOCK_PERIOD / 4,
              $sformatf("rst_n %b p1e %b p2e %b, %0.2f ns after phase 1 began",
                        rst_n, p1e, p2e, $realtime - phase1_start));
        check(CLEAR_RELEASED_WITHIN_TWO_CLOCKS, $realtime - release_time <= 2 * CLOCK_PERIOD,
              $sformatf("%0.2f ns after release", $realtime - release_time));
    end

    // Note the code that the falling clock edge latches
    always @(negedge clk) begin
        expected_code = rst_n === 1'b1 ? $countones(therm) : 3'd0;
        code_expected = 1'b1;
    end

    // Track the reset
    always @(negedge rst_n) begin
        resets++;
        expected_code = '0;
        chop_window = 1'b0;
    end

    always @(posedge rst_n) begin
        releases++;
        release_time = $realtime;
        blanks_since_chop_edge = 0;
    end

    // Sample the settled lines twice in each half clock
    always @(posedge clk) begin
        clocks++;
        #4 check_settled();
        #16 check_settled();
        check_chop_toggle();
        if (clocks % REPORT_EVERY == 0)
            $display("logic_bench: clock %0d, %0d failures", clocks, failures);
    end

    always @(negedge clk) begin
        #4 check_settled();
        #16 check_settled();
    end

    // Present one comparator word for one clock, 8 ns after the rising edge
    task automatic present(input logic [6:0] word);
        @(posedge clk);
        #8 therm = word;
    endtask

    // Change the reset 12 ns after an edge of the given level
    task automatic set_reset(input logic level, input logic in_phase1);
        if (in_phase1)
            @(posedge clk);
        else
            @(negedge clk);
        #12 rst_n = level;
        $display("logic_bench: reset %s in phase %0d", level ? "released" : "asserted", in_phase1 ? 1 : 2);
    endtask

    // Fail any check that never ran
    task automatic check_coverage();
        check_id edge_checks[4] = '{PHASE_1_EARLY_LEAD, PHASE_2_EARLY_LEAD, STROBE_AFTER_PHASE_2,
                                    HALVES_OFF_IN_THE_BLANK};
        for (int id = 0; id < CHECK_COUNT; id++)
            if (runs[id] == 0) begin
                $display("logic_bench: FAIL %s never ran", check_names[id]);
                failures++;
            end
        if (clear_falls != releases) begin
            $display("logic_bench: FAIL clear fell %0d times for %0d releases", clear_falls, releases);
            failures++;
        end
        foreach (edge_checks[i])
            if (runs[edge_checks[i]] < clocks - 1) begin
                $display("logic_bench: FAIL %s ran %0d times in %0d clocks",
                         check_names[edge_checks[i]], runs[edge_checks[i]], clocks);
                failures++;
            end
    endtask

    initial begin
        $timeformat(-9, 2, " ns", 0);

        // Hold the reset for three clocks.
        // Assert it as an edge at time zero, because a declaration's initial value wakes no
        // always_ff, and the code register would stay unknown until the first clock.
        rst_n = 1'b0;
        $display("logic_bench: reset asserted");
        repeat (3) @(posedge clk);
        set_reset(1'b1, 1'b1);

        // Step through every thermometer code, up and down
        $display("logic_bench: thermometer codes");
        for (int level = 0; level <= 7; level++)
            present(7'((1 << level) - 1));
        for (int level = 7; level >= 0; level--)
            present(7'((1 << level) - 1));

        // Present every comparator word, bubbles included
        $display("logic_bench: every comparator word");
        for (int word = 0; word < 128; word++)
            present(7'(word));

        // Reset again from phase 2 and release in phase 2
        set_reset(1'b0, 1'b0);
        repeat (2) present(7'b0011111);
        set_reset(1'b1, 1'b0);

        // Step through the codes again after the second reset
        $display("logic_bench: thermometer codes after the second reset");
        for (int level = 0; level <= 7; level++)
            present(7'((1 << level) - 1));
        repeat (2) @(posedge clk);

        // Report the result, counting every check that never ran
        check_coverage();
        $display("logic_bench: %0d clocks, %0d resets, %0d chop edges, %0d blanks", clocks, resets, chop_edges, blanks);
        for (int id = 0; id < CHECK_COUNT; id++)
            $display("logic_bench: %-34s %6d run %6d failed", check_names[id], runs[id], misses[id]);
        $display("failures = %0d", failures);
        $finish;
    end

endmodule
