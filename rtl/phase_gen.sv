// Clock-phase generator

module phase_gen (
    input  logic       clk,
    input  logic       rst_n,
    input  logic [6:0] therm,
    output logic       p1,
    output logic       int1_p1_b,
    output logic       int2_p1_b,
    output logic       p1e,
    output logic       int1_p1e_b,
    output logic       int2_p1e_b,
    output logic       p2,
    output logic       int1_p2_b,
    output logic       int2_p2_b,
    output logic       p2e,
    output logic       int1_p2e_b,
    output logic       int2_p2e_b,
    output logic       chop,
    output logic       chop_b,
    output logic       chop_straight,
    output logic       chop_straight_b,
    output logic       chop_cross,
    output logic       chop_cross_b,
    output logic       clear,
    output logic       clear_b,
    output logic       strobe,
    output logic [2:0] code
);

    logic clk_b;
    logic phase1_set, phase2_set;
    logic phase1_lead, phase2_lead;
    logic phase1_late, phase2_late;
    logic phase1_hold, phase2_hold;
    logic [1:0] phase1_gap, phase2_gap;
    logic blank_end, blank, blank_b;
    logic chop_state, chop_next;
    logic straight_on, straight_on_b, cross_on, cross_on_b;
    logic clear_armed, clear_state;
    logic [3:0] sum, carry;

    // Invert the clock
    (* keep *) sky130_fd_sc_hd__clkinv_1 clock_inverter (.A(clk), .Y(clk_b));

    // Cross-couple the phase latches
    (* keep *) sky130_fd_sc_hd__nor2_4 phase1_latch (.A(clk_b), .B(phase2_hold), .Y(phase1_set));
    (* keep *) sky130_fd_sc_hd__nor2_4 phase2_latch (.A(clk), .B(phase1_hold), .Y(phase2_set));

    // Drive the early phases.
    // Each complement is split into one line for each integrator, because its pfet gate
    // load is the heaviest and one inverter on the whole load gives 1.4 ns edges at ss_cold.
    (* keep *) sky130_fd_sc_hd__clkbuf_16 p1e_driver (.A(phase1_set), .X(p1e));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int1_p1e_b_driver (.A(phase1_set), .Y(int1_p1e_b));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int2_p1e_b_driver (.A(phase1_set), .Y(int2_p1e_b));
    (* keep *) sky130_fd_sc_hd__clkbuf_16 p2e_driver (.A(phase2_set), .X(p2e));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int1_p2e_b_driver (.A(phase2_set), .Y(int1_p2e_b));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int2_p2e_b_driver (.A(phase2_set), .Y(int2_p2e_b));

    // Delay both edges of the late phases.
    // A late phase rises after its early phase, which is harmless, and this saves the gate
    // that would raise both together.
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase1_lead_delay (.A(phase1_set), .X(phase1_lead));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_2 phase1_late_delay (.A(phase1_lead), .X(phase1_late));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase2_lead_delay (.A(phase2_set), .X(phase2_lead));
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s50_2 phase2_late_delay (.A(phase2_lead), .X(phase2_late));

    // Drive the late phases.
    // The true lines start the gap chains and the blank, and their four-stage buffers
    // move them behind the heavier complement line of the first integrator.
    (* keep *) sky130_fd_sc_hd__bufbuf_16 p1_driver (.A(phase1_late), .X(p1));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int1_p1_b_driver (.A(phase1_late), .Y(int1_p1_b));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int2_p1_b_driver (.A(phase1_late), .Y(int2_p1_b));
    (* keep *) sky130_fd_sc_hd__bufbuf_16 p2_driver (.A(phase2_late), .X(p2));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int1_p2_b_driver (.A(phase2_late), .Y(int1_p2_b));
    (* keep *) sky130_fd_sc_hd__clkinv_16 int2_p2_b_driver (.A(phase2_late), .Y(int2_p2_b));

    // Hold off the other phase until this late phase has been off for three delays
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase1_gap_delay0 (.A(p1), .X(phase1_gap[0]));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase1_gap_delay1 (.A(phase1_gap[0]), .X(phase1_gap[1]));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase1_gap_delay2 (.A(phase1_gap[1]), .X(phase1_hold));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase2_gap_delay0 (.A(p2), .X(phase2_gap[0]));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase2_gap_delay1 (.A(phase2_gap[0]), .X(phase2_gap[1]));
    (* keep *) sky130_fd_sc_hd__dlygate4sd3_1 phase2_gap_delay2 (.A(phase2_gap[1]), .X(phase2_hold));

    // Raise the strobe as phase 2 falls.
    // The early phase has already opened, so the integrator output is held when the comparators fire.
    (* keep *) sky130_fd_sc_hd__clkinv_8 strobe_driver (.A(p2), .Y(strobe));

    // Blank the top-plate chopper from the fall of phase 2 until a short delay after the
    // second gap delay. Both of its halves are off for the whole blank, and the chop bit
    // moves inside it.
    (* keep *) sky130_fd_sc_hd__clkdlybuf4s25_1 blank_end_delay (.A(phase2_gap[1]), .X(blank_end));
    (* keep *) sky130_fd_sc_hd__nor2b_4 blank_gate (.A(p2), .B_N(blank_end), .Y(blank));
    (* keep *) sky130_fd_sc_hd__nand2b_4 blank_b_gate (.A_N(p2), .B(blank_end), .Y(blank_b));

    // Toggle the chop bit as the blank starts.
    // The register's clock-to-output delay places the edge inside the blank, after the
    // leaving half has turned off. A four-times register keeps that delay short at ss_cold.
    (* keep *) sky130_fd_sc_hd__clkinv_4 chop_toggle (.A(chop_state), .Y(chop_next));
    (* keep *) sky130_fd_sc_hd__dfrtp_4 chop_register (.CLK(blank), .D(chop_next), .RESET_B(rst_n),
                                                       .Q(chop_state));

    // Drive the output chopper
    (* keep *) sky130_fd_sc_hd__clkinv_8 chop_driver (.A(chop_next), .Y(chop));
    (* keep *) sky130_fd_sc_hd__clkinv_8 chop_b_driver (.A(chop_state), .Y(chop_b));

    // Select the top-plate chopper's halves.
    // The chop lines feed the gates, so the register's own output stays lightly loaded.
    (* keep *) sky130_fd_sc_hd__nand2_4 straight_gate (.A(chop), .B(blank_b), .Y(straight_on_b));
    (* keep *) sky130_fd_sc_hd__nor2_8 straight_b_gate (.A(chop_b), .B(blank), .Y(straight_on));
    (* keep *) sky130_fd_sc_hd__nand2_4 cross_gate (.A(chop_b), .B(blank_b), .Y(cross_on_b));
    (* keep *) sky130_fd_sc_hd__nor2_8 cross_b_gate (.A(chop), .B(blank), .Y(cross_on));

    // Drive the halves.
    // The complements carry the wide pfet gates and get the larger inverters.
    (* keep *) sky130_fd_sc_hd__clkinv_8 chop_straight_driver (.A(straight_on_b), .Y(chop_straight));
    (* keep *) sky130_fd_sc_hd__clkinv_16 chop_straight_b_driver (.A(straight_on), .Y(chop_straight_b));
    (* keep *) sky130_fd_sc_hd__clkinv_8 chop_cross_driver (.A(cross_on_b), .Y(chop_cross));
    (* keep *) sky130_fd_sc_hd__clkinv_16 chop_cross_b_driver (.A(cross_on), .Y(chop_cross_b));

    // Hold clear until the start of the second phase 1 after reset.
    // The first register takes rst_n's release at a phase-2 start, so the second never sees
    // it change near its own edge and clear always falls just after a phase 1 has begun.
    always_ff @(posedge phase2_set or negedge rst_n)
        if (!rst_n)
            clear_armed <= 1'b1;
        else
            clear_armed <= 1'b0;

    always_ff @(posedge phase1_set or negedge rst_n)
        if (!rst_n)
            clear_state <= 1'b1;
        else
            clear_state <= clear_armed;

    // Drive the clear lines
    (* keep *) sky130_fd_sc_hd__clkbuf_4 clear_driver (.A(clear_state), .X(clear));
    (* keep *) sky130_fd_sc_hd__clkinv_4 clear_b_driver (.A(clear_state), .Y(clear_b));

    // Count the ones with four full adders, which tolerates bubbles
    (* keep *) sky130_fd_sc_hd__fa_1 count_low (.A(therm[0]), .B(therm[1]), .CIN(therm[2]),
                                                 .SUM(sum[0]), .COUT(carry[0]));
    (* keep *) sky130_fd_sc_hd__fa_1 count_high (.A(therm[3]), .B(therm[4]), .CIN(therm[5]),
                                                  .SUM(sum[1]), .COUT(carry[1]));
    (* keep *) sky130_fd_sc_hd__fa_1 count_ones (.A(sum[0]), .B(sum[1]), .CIN(therm[6]),
                                                  .SUM(sum[2]), .COUT(carry[2]));
    (* keep *) sky130_fd_sc_hd__fa_1 count_twos (.A(carry[0]), .B(carry[1]), .CIN(carry[2]),
                                                  .SUM(sum[3]), .COUT(carry[3]));

    // Register the code on the falling clock edge, after the comparators have settled
    always_ff @(negedge clk or negedge rst_n)
        if (!rst_n)
            code <= '0;
        else
            code <= {carry[3], sum[3], sum[2]};

endmodule
