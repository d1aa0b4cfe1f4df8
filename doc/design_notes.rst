Design notes
============

These notes keep each design failure met while the modulator was built and reworked,
with its cause and its fix. Figures come from schematic simulations unless a note says
otherwise.

Switches and amplifiers
-----------------------

Amplifier latched at 0 V in its first bench
   A 1 Tohm path across the integrating capacitor let the operating point settle with
   the amplifier's inputs and outputs at 0 V. The loop benches now tie the inputs to
   vcm and close each common-mode loop at DC through the reference difference that
   its refresh capacitors hold.

Common-mode control nodes at the wrong voltage
   With 1 Tohm DC aids, the nanoampere off-leakage of the lvt common-mode switches set
   the control nodes instead. 10 Mohm aids, which have no effect above 100 kHz, fixed it.

First-stage PMOS devices in triode
   The regular PMOS threshold of about 1.0 V left the loads or the cascodes in triode
   and held the gain to 60 to 68 dB. The PMOS cascodes and the output devices moved to
   lvt devices, the loads were widened, and the cascode bias diodes were retuned.

Hold-phase margin of 50 degrees
   The first nulling resistor, 700 ohm, left 50 degrees in the phase-1 hold loop.
   1.4 kohm gave 58 to 60 degrees.

Top-plate switches inside the feedback network
   In phase 2 the top-plate switch of the first integrator carries all 43 units of
   sampling and DAC capacitance in series with the amplifier's feedback network. At its
   first width (w = 8) its time constant at ss_cold was about 1.5 ns, which costs about
   30 degrees at a 64 MHz crossover. It is now w = 40 (0.3 ns, about 7 degrees), and
   the second integrator's top-plate and chopper switches are w = 24.

Common-mode start-up of the first amplifier
   A first amplifier with two common-mode loops (one on the output sinks, one on the
   first-stage tail) had negative common-mode margin at ss_cold and ss_hot, because the
   two loops interacted through the Miller capacitors. The amplifiers now have one
   switched-capacitor loop whose control current is mirrored into the first-stage
   loads, which gives the sign inversion that a capacitive sense alone lacks. Its
   alternating sense pairs are refreshed every phase. The first amplifier's common mode
   still swings to the rails for about three clocks after the phases start.

Loop benches on an asymmetric DAC state
   With the DAC at a real code the integrate network of the loop bench was not
   symmetric, and its differential and common-mode excitations coupled (41 degrees read
   where the margin was 92). The loop benches hold every DAC element with both sides on
   the same reference.

Common-mode loop open at dc in the operating point
   In the first resonator run with clear (coefficient bench, ss_cold, nominal, schematic)
   the operating point held the first amplifier's outputs at 1.68 V with ctrl at 0 V, and
   once the first stage was loaded only through the common-mode mirror, the second
   amplifier sat with every node at 0 V, its tail and loads off. The sense capacitors give
   ctrl no dc path. Clear now switches in a resistive sense from both outputs to ctrl, so
   the loop is closed at dc, and the operating point has ctrl and both outputs near vcm.

Common-mode margin of 15 degrees
   With the whole first-stage load on the common-mode mirror, the common-mode loop gain
   rose about 2.5 times and ota1_loop read 15.5 deg at tt (schematic), with the mirror
   pole near the 131 MHz crossover. Shorter mirror devices and a larger ctrl capacitor
   brought it to 42 deg.

Hold margin lost to the second-stage gates
   A 0.5 um second stage gained 4 dB at ss_hot but doubled the gate capacitance behind
   the nulling resistor, and the hold margin fell to 40.6 deg at ff_cold (ota1_loop,
   schematic). The second stage went back to 0.35 um.

Own-output sampling capacitor in the hold loop
   In phase 1 the 13-unit capacitor loads the first amplifier through its sampling
   switch. At w = 12 it acts as a plain 650 fF load. At w = 4 the switch resistance
   isolates it above about 250 MHz, and the hold margin at ff_cold rose from 51.7 to
   58.2 deg (ota1_loop, schematic), while the capacitor still settles in 0.9 ns at
   ss_cold. The x2 sampling switches went to w = 4 for the second amplifier alike.

Sense switch pole at ss_cold
   The common-mode margin at ss_cold stayed at 42 to 44 deg whatever the division. The
   loop gain phase fell from -97 deg at 1 MHz to -147 deg at the 66 MHz crossover
   (ota1_loop, ss_cold, schematic). ctrl sits near vcm, where body effect leaves the
   lone 2 um NMOS that joins each sense capacitor to ctrl near 50 kohm at ss_cold.
   Transmission gates with a 4 um NMOS raised the margin to 62 deg at the same division.

Coefficient moved by the top-plate level
   With the top plates reset to tp2, 0.1 V above vcm, the resonator read 1.6387 at tt
   (coefficient bench, nominal, schematic), with tp1 1.6319 and with vcm 1.6253. The
   kit's MIM model is a linear capacitor with no voltage coefficient, so the capacitors
   are not the cause. The second integrator's chopper, whose two halves conduct together
   while chop moves (see "Second integrator gained 0.4 to 0.8% a clock through its
   chopper" below), passes charge between the summing nodes in a way that depends on
   their level, and is the likely cause, but the two effects have not been separated by
   a run. With vsum at vcm the latch below returns at ss_cold, so the benches keep tp2.
   With the chopper's halves on non-overlapping lines the level no longer matters. The
   nominal run at tt reads 1.6294 with tp2 (run build/chop_coef_nominal_tt, schematic)
   and 1.6296 with vcm (the same deck with vsum at vcm, scratch run, schematic).

Common-mode latch after clear at ss_cold
   The summing nodes leave clear at the output common mode, vcm, where the tail has about
   0.14 V at ss_cold and the common-mode loop ratio is below 1.6. With the top plates at
   vcm, in the coefficient bench at ss_cold, seed 1 (schematic), x1's common mode fell to
   0.12 V in the first phase 1 after release, the summing nodes to 0.38 V and the tail
   to 6 mV, and every phase 2 dump pulled it back up to 1.4 V, so the fit read -0.48.
   With the top plates at tp2 the phase 2 dumps lift the summing nodes within two clocks,
   but seed 2 at ss_cold still fell into the same cycle with a division of 12 um (fit
   0.98). A division of 10 um kept seed 1 linear but left 43 deg of common-mode margin at
   ff_cold, and a 40 uA start-up pull-down neither stopped the cycle nor kept the gain
   (4 dB lost at tt). The summing nodes need a higher level at release that does not bias
   the capacitors apart, or a tail that keeps its current at vcm at ss_cold.

Tail out of saturation at vcm
   At ss_cold the first amplifier's tail of 14 full units kept 0.12 V with the summing
   nodes 0.05 V below vcm and 0.19 V at 0.05 V above (amplifier alone, schematic), under
   its saturation voltage of about 0.2 V, and the common-mode loop ratio there was 1.1.
   A tail of 56 quarter units on a gate of its own keeps about 0.2 V at vcm and raised
   the ratio from vcm + 0.05 V up to 5.0 at ss_cold (run build/amp/w1, ota1_loop,
   schematic). The wider drain cost about 7 deg of common-mode margin, which a ctrl
   capacitor of 14 um in place of 12 um gave back. An input pair of twice the width
   raised the ratio further but took the differential margin to 49 deg at ss_cold, so
   the pair kept its size. This change and those in the notes below, to "Common mode
   through clear", were tried in pass 7 and are not kept (see "Amplifier attempts on the
   open limits").

Second amplifier latched through clear
   With the wide tail in both amplifiers, 2 of 20 seeds at ss_cold read about 0.4
   (coefficient bench, run build/amp/coef7_sc, schematic, before the new chopper drive),
   and both printed -0.5 to -0.7 V of common mode across the second integrating
   capacitor at release. The waveform of seed 10 showed an operating point in which the
   second amplifier was already latched, outputs at 0.59 V and tail at 9 mV, and a
   common mode that then swung between 0.1 and 1.4 V every phase through clear.

Clear sense of 40 kohm
   The 3 kohm clear sense joins the outputs to ctrl without the sense division. Switches
   of about 40 kohm (w = 0.5, l = 1.2), which act only below about 10 MHz, kept both
   amplifiers near vcm through clear for all 20 seeds at ss_cold (run build/amp/coef7c,
   schematic), but 9 of 20 seeds at ss_hot read 0.40 to 1.61. In seed 7 the second
   amplifier's outputs sat at 0.01 to 0.1 V from 104 ns to the end of clear, with ctrl
   near 0 V and the tail at 6 mV. cmfb had been pulled to 0.77 V by an upward swing of
   ctrl and rose back only by the mirror diode's own subthreshold current, about 0.4 V
   in 120 ns, which left the loads on.

Current kept in the mirror diode
   A 10 uA current from the bias line into cmfb returns it within a phase. With it the
   failing seeds at ss_hot read normally (scratch runs, schematic), but over all 80 runs
   15 still missed (run build/amp/coef7d, schematic): 11 of 20 at ff_cold, where the
   second amplifier's common mode moved between 0.0 and 1.87 V about every 50 ns
   through clear with ctrl lagging it (seed 1), and the first integrator was still
   recovering when the fit began. The kept current also moved the output common mode
   from 42 to 66 mV above vcm (ota1_loop, run build/amp/loop7d), and the startup bench
   then read x1's common mode 67 mV above vcm at every strobe and never became ready.
   One more unit in the common-mode pair's tail brought the offset back to about 44 mV.
   A 20 kohm clear sense made the cycle worse (10 of 20 seeds at tt and 12 at ff_cold
   outside the limit, in a sign-off run that was stopped before its end), and the
   3 kohm sense with the kept current left 25 of 80 runs outside and the startup bench
   not ready at ss_hot, where x1's common mode read 51.5 mV above vcm (run build/amp/b1).
   A start-up device of 20 uA in place of 5 uA let the first stages leave the lower
   rail four times faster and recovered the failing seeds at tt in scratch runs, but
   with the pair's tail rebalanced for it the first amplifier's common-mode margin fell
   to 43.7 deg and its gain at ss_hot to 74.3 dB (run build/amp/a1). None of these
   changes is kept.

Common-mode offset of the mirror
   The output common mode sits about 42 mV above vcm at every corner (ota1_loop,
   amplifier alone). The 0.35 um loads work at about 0.26 V while their diode works at
   about 0.9 V, so channel-length modulation leaves the loads well short of twice the
   diode current, and the sense pair runs unbalanced. A sense device of six fingers
   against a reference of three brought the offset within 9 mV at every corner, with
   every margin met (amplifier alone and loop benches, scratch runs, schematic). It is
   not built, because it lowers the summing nodes by the same 40 mV and its effect on
   the common-mode cycle through clear was not run.

Common mode through clear
   All these runs point at clear. While clear is high each summing node is joined to an
   output, so the tail path follows the output common mode one to one, and for some
   seeds the common mode relaxes between the rails through clear and leaves the
   integrating capacitors with up to 0.9 V of common-mode charge at release. The
   resonator then takes several clocks to recover, and the 12-clock fit, which starts
   at release, reads low. The next amplifier pass must make the unity-gain buffer that
   clear forms stable in common mode at every corner, with a loop bench of that network
   in the manner of ota1_loop, before the coefficient row is run again.

Second amplifier's common-mode cycle from its operating point
   With the bench phases started inside phase 1 (see "Operating point in the gap between
   the phases"), seed 2 at ss_cold still read 0.0066 in the local sign-off run
   build/op8/signoff_lasso. Its waveform (build/op8/s2w, schematic) shows the second
   amplifier already out of place in the operating point, with clear asserted: output
   common mode 0.60 V, tail 24 mV, and the common-mode pair's own tail at 0.12 V, where
   both devices of the pair still conduct. Through clear the common mode rose in each
   phase 2, when the top plates at vsum dump into the summing nodes, to 0.95 to 1.19 V,
   and fell in each phase 1 to 0.21 to 0.60 V. After release it swung between 0.00 V in
   phase 1, with the first-stage outputs at 1.70 V and the tail at 7 mV, and 1.55 V in
   phase 2, while ctrl stayed between 0.69 and 0.90 V. In phase 1 the summing nodes
   follow the outputs through C_I, so the positive path through the tail wins whenever
   the tail leaves saturation. That is the common-mode loop ratio of 0.37 that
   ota2_loop prints at ss_cold. The cure needs a tail that stays in saturation over the
   whole common-mode swing of phase 1, or a path that holds the summing nodes' common
   mode in phase 1, and it waits for the next amplifier pass.

Settling taken by the reference
   int1_step at ss_cold settles in 24.3 ns with the ladder and in 22.2 ns with ideal
   references (schematic), so the ladder's recovery takes about 2 ns of the window.

Gain at ss_hot
   The cascoded first stage leaves about 0.58 V from vdd to the first-stage output at
   ss_hot, which the PMOS load and its cascode share. Their saturation voltages of 0.15 to
   0.2 V leave the cascode close to triode at ss_hot and ff_cold, and the 0.35 um second
   stage adds only about 20 dB. The gain over +-0.4 V a side is 77.7 dB at ss_hot
   (amplifier alone, schematic).

Quantizer
---------

Comparator repeated its last decision
   With the SR latch driven straight from the StrongARM's output nodes, the comparator
   repeated its previous decision at 5 mV of overdrive, because the latch's gate load
   depends on its state. Equal inverters now buffer the latch inputs, and the latch is
   a NOR latch.

End comparators wrong at ff_cold
   The top and bottom comparators failed at 5 mV and 8 mV of overdrive at ff_cold,
   because the taps and x1 were fed through different impedances and recovered from the
   kick differently. The tap decoupling went up to 0.6 pF, close to the load on x1.

Flash thresholds spread outward
   At the strobe the input devices form their channels and draw a signal-dependent
   charge from x1, which pushed the outer thresholds out by up to 90 mV at tt. A dummy
   NMOS of 0.7 times the input width on each input gate, with source and drain tied to
   the strobe, gives back the same charge. It adds about 0.35 pF to the strobe line.

Reference settling at ss
   With 3.9 pF on vrp and vrn the reference missed 0.03% of V_R (0.033 to 0.037%) 25 ns
   after the DAC switched, because more capacitance slows the string's slowest mode.
   The decoupling is now 1.9 pF on vrp and vrn and 1.0 pF on vrp2 and vrn2.

Comparator offset
   The first sizing gave 14.6 mV of offset sigma on the top comparator. Inputs of
   4/0.6 um and latch devices of 2/0.5 um, with a 2 um tail, brought it to 10.1 mV
   (20 mismatch seeds at tt, a scratch run that is not a committed bench).

Outer thresholds moved in the whole circuit
   In the whole-circuit run at tt the comparators at plus and minus two steps decided
   as if their thresholds were 30 to 50 mV further out than drawn, although the flash
   alone, driven through 300 ohm and 0.6 pF, was within 7 mV. The first amplifier's
   output impedance at the strobe differs from that bench's source. The loop shapes
   such errors with the quantization noise, so the modulator still works, but the
   comparator input network needs a bench with the real first integrator before the
   model takes its comparator offsets from the flash.

Clock-phase generator
---------------------

Non-overlap too short
   With three delay cells the non-overlap was 0.84 ns at tt, because 1.3 to 2.1 ns
   edges on the heavy phase lines ate most of the gap. Two clkinv_16 in parallel on
   each complement line brought the edges under 0.9 ns, and NOR latches fed from a
   chain on the true late line gave at least 1.21 ns at ff_cold with three cells.

Chop moving inside phase 2 or phase 1
   Clocked by the rising clock edge, chop changed while p2 was still high, because p2
   falls 1.3 to 2.1 ns after that edge. Clocked from the first tap of the gap chain, it
   moved 0.05 ns after phase 1 started at ss_cold. Clocked by the fall of p2, it moved
   0.39 ns (ff_cold) to 0.61 ns (ss_cold) inside the gap. It is now clocked by the
   top-plate chopper's blank (see "Chopper halves timed from the chop register").

Chopper halves timed from the chop register
   The first drive of the second integrator's top-plate chopper took both halves'
   edges from the chop register, the leaving half at once and the entering half after
   two delay cells. In scratch phases runs (schematic, not kept) the halves overlapped
   by 0.51 ns at ff_cold, and at ss_cold the entering half moved 0.28 ns after phase 1
   had begun. The waveforms showed why. At ff_cold the complement lines, which carry
   the wide pfet gates, rose in 0.85 ns from a nand2_4. At ss_cold the register's
   output moved 0.51 ns into the 1.8 ns gap, which left the delays after it no room.
   The halves are now blanked from the fall of p2 until a short delay after the second
   gap delay, each gate drives its line through a clkinv_8 or clkinv_16, and the chop
   register is clocked by the blank itself, so chop moves inside the blank.

Chop register too slow at ss_cold
   Clocked by the blank, the one-times register with the halves' gates on its output
   took 0.71 ns from clock to output at ss_cold, and the chop edge met the entering
   half's edge. A four-times register with two inverters on its output, and gates fed
   from the chop lines, leave at least 0.12 ns between the chop edge and either half's
   edge (table below).

The table gives the figures of the top-plate chopper's lines from the phases bench
(runs build/chop_phases_CORNER, schematic). A half counts as off once both of its
lines are within 10% of their off rails. An edge's place in the gap is read at the
middle of its swing.

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - both halves off (chopper_nonoverlap)
     - at least 0.4 ns
     - 0.849
     - 0.692
     - 0.749
     - 0.569
   * - halves' edges inside the gap (chopper_in_gap)
     - at least 0 ns
     - 0.230
     - 0.129
     - 0.189
     - 0.134
   * - chop edge inside the time with both halves off (chop_between_halves)
     - at least 0 ns
     - 0.280
     - 0.122
     - 0.200
     - 0.184

Single drivers too weak for the complement lines
   The stock flow's timer rejects a net with two drivers, so each complement line was
   given one clkinv_16, the strongest pull-up that the hd library has (24 um of pfet, half
   of the pair's). In the phases bench (runs build/flow_phases, schematic) its rising edge
   into 1.1 to 1.5 pF took 1.4 ns at ss_cold, and p2_b reached 90% 0.43 ns after p2 had
   fallen at ff_cold. The gap chain and the chopper blank start from the true line, so the
   chopper halves moved before the phase-2 lines were off at every corner (chopper_in_gap
   -0.07 to -0.20 ns) and the non-overlap fell to 0.79 ns at ff_cold. Slower true late
   drivers, which start the gap chain later, were tried at ff_cold and ss_cold. A clkbuf_8
   gave 0.91 ns and -0.06 ns, and a clkbuf_4 gave 0.97 ns and -0.05 ns, because the
   weaker driver delays the true line's own off edge as much as the gap. The generator
   therefore keeps its paired drivers. One driving cell on each line needs the gap chain
   and the blank to start from the complement line, which is the last to turn off, or
   lighter complement loads.

   Three versions that sense each late phase on its complement line through a clkinv_1
   were then run at the four corners (phases bench, schematic, scratch runs). Started
   from that sense, the three-delay gap chain and the blank left 0.98 ns of non-overlap
   at ff_cold, and the leaving half moved before p2_b had risen (chopper_in_gap -0.08 ns
   at ss_cold). With a fourth gap delay and the blank started one delay later, the
   non-overlap held (1.31 ns at ff_cold), but at ss_cold the entering half crossed its
   middle only 0.0 to 0.09 ns before phase 1 began (-0.03 ns). Ending the blank one
   delay earlier through a clkdlybuf4s50 gave -0.09 ns at ss_cold and 0.35 ns of both
   halves off at ff_cold. The delay cells are about twice as slow at ss_cold as at
   ff_cold, so no blank made of them fits between the slow complement edge and phase 1
   at both corners. The generator keeps its paired drivers, and the flow waits for
   lighter complement loads or a second driver on a line of its own.

One complement line for each integrator
   Each complement line is now split into one line for each integrator (int1_p1_b,
   int2_p1_b and so on), and each line has one clkinv_16, so every net has one driving
   cell and synthesis fails on a multiply driven net. The split leaves the first
   integrator's lines heavier, because it carries 54% of the pfet gate width on p1_b,
   66% on p2_b and 62.5% on the early complements. The phases bench loads each line with
   its share of the old gate load and keeps 0.1 pF of wire on every line. With clkbuf_16
   on the true late lines (runs build/flow_l7_ss_cold and build/flow_l7_ff_cold,
   schematic), ss_cold met every row, but at ff_cold the leaving half of the top-plate
   chopper moved 0.6 ps before the phase-2 lines were off (chopper_in_gap -0.0006 ns).
   The inner nets of that run (build/flow_l7_scratch_ff) showed int1_p2_b as the last
   phase-2 line to reach 90%, 0.33 ns after the middle of p2's fall, and the leaving
   half's lines crossing their middle 0.00 to 0.03 ns after it. At ss_cold
   (build/flow_l7_scratch_ss) the leaving half had 0.125 ns, and the entering half's
   complement crossed only 0.11 ns before phase 1, so a later blank start alone would
   have moved the chop edge towards the entering half. The true late lines are now
   driven by bufbuf_16. Its two extra stages move p2, and with it the gap chain and both
   ends of the blank, behind the first integrator's complement, and its wider output
   nfet keeps p2's own fall short. The leaving half's margin at ff_cold is 0.027 ns,
   against 0.134 ns with the paired drivers.

The table gives the phases rows of the generator with one driver on each line (runs
build/flow_l7b_CORNER, schematic).

.. list-table::
   :header-rows: 1

   * - Figure
     - Limit
     - tt
     - ss_cold
     - ss_hot
     - ff_cold
   * - non-overlap (nonoverlap_ns)
     - at least 1 ns
     - 1.627
     - 1.554
     - 1.749
     - 1.107
   * - early lead (early_lead_ns)
     - at least 0.5 ns
     - 1.040
     - 1.152
     - 1.291
     - 0.723
   * - strobe after phase 2 (strobe_lag_ns)
     - at least 0 ns
     - 0.293
     - 0.437
     - 0.393
     - 0.255
   * - both halves off (chopper_nonoverlap_ns)
     - at least 0.4 ns
     - 0.864
     - 0.709
     - 0.753
     - 0.566
   * - halves' edges inside the gap (chopper_gap_ns)
     - at least 0 ns
     - 0.109
     - 0.103
     - 0.148
     - 0.027
   * - chop edge inside the time with both halves off (chop_clearance_ns)
     - at least 0 ns
     - 0.293
     - 0.136
     - 0.210
     - 0.186
   * - code errors (code_errors)
     - 0
     - 0
     - 0
     - 0
     - 0

Phase latch loop in the constraint check
   check_setup listed one combinational loop, from phase1_latch through the phase-1
   lead, late and gap delays into phase2_latch's B input, and back through the phase-2
   chain into phase1_latch's B input. It is the intended cross-coupled non-overlap loop.
   The first constraints disabled the B-to-Y arcs of both latches. That hid the phase-1
   gap chain, which times the rise of phase2_set that clocks clear_armed, and OpenSTA
   lists the loop even with its arcs disabled. The constraints now disable only
   phase1_latch's B-to-Y arc, which is the arc at which the timer cuts the loop
   (report_disabled_edges marks it "constraint, loop"). The flow's
   report accepts that one loop only while its cut is at that arc and its pins lie on
   the two chains. It accepts missing output delays only on the switch lines, which
   drive analog switches and are judged by the phases bench, and it fails the flow
   script on any other warning. rst_n, which had no input delay, now keeps a bound of
   half a clock to every register without a hold check.

Flow script rerunning every stage
   The first flow script called the stock flow once for each stage. The flow copies the
   netlist into its results with the netlist's own time stamp, which is older than the
   files made before it, so every call reran every stage from synthesis and the routing
   ran twice. The script now builds the final design in one call and prints each stage
   as it starts. It had also printed only the children's system time as its CPU time,
   and then 0 s for each stage, because times ran in a subshell. It now reads times in
   its own shell.

Flow CPU time
   The first end-to-end flow run took 10 min 37 s of CPU (build/logic_flow_try.log),
   mostly in the two global placements (120 and 108 s on four threads) and in global and
   detailed routing (38 and 37 s). On 52 cells the extra threads only wait. The flow now
   runs every tool on one thread, places without the timing-driven and routability-driven
   modes, and skips the repair steps, which can change nothing on kept cells. Run as the
   logic_flow bench (build/flow_logic_flow, work folder build/logic_flow), the whole
   flow to the final GDS and the timing report took 171.1 s of CPU. Pin access, which
   global and detailed routing each run, takes about 60 s of it twice. The routed design
   has no routing or antenna violation, 17.620 ns of setup slack (slow corner, the
   comparator word into the code register) and 0.377 ns of hold slack (fast corner, the
   chop register's own toggle). The timer launches that hold path through
   phase2_latch's A input and the rise of blank_end, which cannot raise the blank
   because p2 is high then, so the figure is pessimistic.

Logic too large for the whole-circuit runs
   The first generator registered the comparator code into DAC select flip-flops and
   built separate chopped selects for the second DAC. It had 760 MOSFETs and cost
   about 11 s of CPU a clock. Because every DAC switch is in series with a phase-2
   switch, the comparators' SR latches now drive the DAC directly, and the second
   integrator chops at its top plates, so those registers and gates went away. The
   generator has 354 MOSFETs and costs 2.6 to 3.7 s a clock.

Kit cells without junction areas
   The kit's standard-cell SPICE carries no ad, as, pd or ps. The netlist generator adds
   single-finger values and merges parallel fingers with m, which also cut the CPU time
   about 1.6 times.

Edges in one time step on the functional models
   The kit's functional cell models give combinational cells no delay and each register
   a delay of 1 ns. In the logic testbench (``make rtl-bench``) every edge of one phase
   change therefore falls in one time step, the blank has no width, and the chop
   register moves chop 1 ns after the blank, inside phase 1. The testbench checks the
   order of edges within a time step, in which Icarus wakes its watchers along the path
   through the cells, and checks the level of every line twice in each half clock. It
   checks that both halves turn off in each blank and that each chop edge follows one
   blank. You get the gaps, the early lead in nanoseconds and the chop edge's place
   inside the blank from the phases bench only.

Code register unknown at the start of the testbench
   With rst_n held low from time zero by its declaration, the code register stayed
   unknown until the first falling clock edge, because an always_ff with an
   asynchronous reset wakes only on an edge of the reset. The register that synthesis
   maps it to resets on the level, so the circuit is not affected. The logic testbench
   asserts rst_n as an edge at time zero.

Simulation
----------

Operating point in the gap between the phases
   The benches that take their phases from bench sources started with every phase line
   low, in the gap before phase 1, where every switched-capacitor node floats at dc. At
   ss_cold the operating point of 11 of the 20 coefficient runs then fell back on
   ngspice's transient search from zero (the clean CI run of the chopper drive). Each
   of those runs cost 229 to 308 s against about 40 s, and four of them left the second
   amplifier in its common-mode cycle and read 0.18 to 0.51. The bench phases now hold
   phase 1 from t = 0 until its first edge (benches/bench_phases.spice), so the
   operating point falls inside a phase 1 with clear asserted, as it does in the
   circuit, whose gap lasts about 1.5 ns. In the local sign-off run
   build/op8/signoff_lasso the 20 coefficient runs at ss_cold took 780 s in all against
   3,213 s. Nine still needed the transient search, none of them for more than 173 s,
   and 2 seeds missed (0.0066 and 1.5976) against 5.

Scratch runs without sign-off's start-up file
   signoff writes its own .spiceinit (build/signoff/lasso_notch/spice), which sets
   ngbehavior=hsa among other options. A copy of a run folder simulated without it
   gives other figures from the same netlist: the coefficient run of seed 2 at ss_cold
   read 1.6264 by hand and 0.0066 in the sign-off run. Scratch runs therefore set
   SPICE_USERINIT_DIR to that folder. Whether the earlier scratch runs named in these
   notes had it was not checked.

Whole-circuit runs too slow
   At reltol = 1e-4 the whole circuit cost about 40 s of CPU a clock. At the default
   reltol of 1e-3 it costs 7.2 s a clock (18 clocks at tt, 4,087 time points, 19,857
   iterations), inside the 8 s a clock budget. The step bench keeps 1e-4. The coefficient
   bench runs at 1e-3, which moved the fitted coefficient by 0.05% against 1e-4 at tt.

Free-running resonator started on a wild orbit
   The resonator has no damping, so the state it holds when the amplifiers' common mode
   has settled sets its orbit for the whole run. With the DAC held from the first clock,
   the three clocks of common-mode start-up left x1 swinging up to 1.05 V differential,
   beyond the amplifier's linear range, and the fitted coefficient came out between
   1.30 and 1.65 over mismatch seeds at tt. Holding both select lines of every element
   low instead added 0.57 V of common-mode charge a clock and drove the amplifier into
   its limit cycle at ss_cold. The first cut's benches therefore set elements 0 to 2,
   cleared 3 to 5 and held only element 6 with both lines low for four clocks before
   holding their code, and the first sample then read 0.486 V against the ideal
   0.4875 V. The benches now start from clear instead, which empties both integrators
   while the DAC code is already held.

Notch fit through the start-up
   Fitted from clock 4 of the 48-clock run, the notch read 6.08 MHz, because the reset
   and the common-mode start-up break the loop equation. From clock 8 on it reads
   6.42 MHz.

Start-up read the comparators' kick as a common-mode error
   With the reworked amplifiers the startup bench at tt never became ready, because x1's
   common mode read 53 to 59 mV above vcm against a 50 mV band. The waveform showed x1's
   common mode 14 mV above vcm 0.3 ns before each strobe crossing and 54 mV at the
   crossing itself, where the comparators' input devices and their charge-return dummies
   kick x1. The measurement now samples the held levels 0.5 ns before each strobe, and
   the same run is ready after 10 clocks.

Extracted first integrator without an operating point
   The transient benches start with clear asserted and every phase low. In that state
   the extracted INT1 has no operating point that ngspice reaches: dynamic gmin stepping
   stalls near 0.9 uS, true gmin stepping near 0.36 uS and source stepping near 0.78 V of
   supply, and ngspice falls back to its transient search, which ran for more than 14
   CPU-minutes on the int1_gain circuit without ending. The nodes left unconverged are
   the first amplifier's outputs, summing nodes, ctrl and tail, so the common-mode loop
   is where Newton fails.

   The extracted netlist has the same nets as the schematic, and its solution is the
   same. With its parallel fingers merged back into devices with m, it converges by
   dynamic gmin stepping in 1.8 s and puts x1 within 0.1 uV of the schematic. The extracted
   amplifier inside the schematic block converges only by true gmin stepping, and the
   schematic amplifier inside the extracted block by dynamic gmin stepping in 2.3 s. Splitting every
   finger into its own device does not change the circuit, but it changes the path that
   gmin stepping follows, and that path meets a fold.

   The fold comes from the clear state itself. Clear joins each summing node to its output
   and ctrl to both outputs, so the input common mode follows the output common mode, and
   the input pair and the second stage form a positive common-mode path against the
   mirror's negative one. Started from zero (uic) on the schematic, the coefficient bench
   at tt held both amplifiers' outputs near 1.77 V with the first tail at 0.07 V from
   140 ns until clear fell at 189 ns, and read clear_cm_mv = 747.6 and a_eff = 1.6358
   against -7.6 and 1.6386 from the operating point. The same start moved int1_step's
   step from 0.89123 to 0.89176 V. Holding both outputs at 0.93 V through the operating
   point (.ic) converged in 4 s, but after release the outputs rose to 1.72 V and then
   fell to 0.41 V, where they stayed until the first phase 2. Neither start is defined,
   so the benches keep their operating point.

   In the int1_gain circuit at tt, with the transient search off, these did not converge:
   gmin = 1e-10, gminsteps = 10, srcsteps = 10, itl1 = 1000, abstol = 1e-10, reltol = 1e-3,
   the Sparse solver, and nodesets on the outputs, summing nodes and ctrl. gminfactor = 3
   converged in the int1_gain and modulator circuits and failed in the coefficient and
   int1_step circuits, so it is luck and not a fix.

   The loop benches hold the phases with clear low and close both loops at dc through
   their aids. There the extracted block converges by dynamic gmin stepping at all four
   corners, and so does the start-up bench, whose supply ramps from 0 V. The loop benches
   turn ngspice's transient search off, so a failed operating point stops the run. The
   int1_gain bench runs from zero (uic) with five clocks of clear, and its own-output gain
   reads -0.6235 at tt against -0.6234 on the schematic.

   The clear state needs one solution before the transient benches can simulate the
   extracted block. That is a property of the amplifier's tail and input pair, not of the
   layout. To check a new amplifier, replace the bench's tran with op, add
   ``optran 1 1 1 0 10u 0`` (a zero step turns the transient search off), and run the
   coefficient circuit on the extracted block at each corner.

   With the bench phases started inside phase 1 (see "Operating point in the gap between
   the phases") the extracted block reaches an operating point in the coefficient
   circuit: by gmin stepping at tt and through the transient search at ss_cold. The
   coefficient reads 1.6304 at tt (seed 5) and 1.6281 at ss_cold (seed 10), against
   1.6294 and 1.6259 on the schematic (scratch runs build/op8/xcoef with sign-off's
   start-up file).

   The block is now simulated from its own Magic extraction (``make layout`` runs
   layout/extract.tcl and scripts/merge_fingers.py), in which the 602 transistor fingers
   become 182 devices with m and each device carries the mean junction area of its
   fingers. Every wiring capacitor and every MIM unit stays as extracted. On the sign-off's
   own extraction, one device a finger, three of four coefficient runs fell back on the
   transient search: seed 2 at tt, and seeds 1 and 2 at ss_cold, where seed 2 read
   1.3152. On the merged netlist all four reached their operating point by dynamic gmin
   stepping, and seed 2 at ss_cold read 1.6274 (extracted, build/x1_coef_before_tt,
   build/x1_coef_before_ss_cold, build/x1_coef_after_tt, build/x1_coef_after_ss_cold).

Loop margins of the extracted first integrator
   With INT1 extracted, ota1_loop read 35.3 deg of differential margin at tt and 34.0
   deg at ff_cold, against 64.9 and 57.6 deg on the schematic (runs build/xtr/x_loop1
   and build/xtr/s_loop1, nominal devices), and every crossover of the network fell to
   10 to 53 MHz, while the operating point, the output common mode and the power agreed.
   Part of this was the bench. Its 10 Mohm control aid reached xint1.xota.ctrl, a name
   that exists only in the schematic, because the extracted block calls the net
   xota_ctrl, so the extracted ctrl had no aid. The amplifier now takes ctrl as a port,
   and both integrators name the net xota_ctrl, so the aid reaches it in both netlists.
   The schematic's figures did not change (64.93 deg at tt, run build/op8/sim_loop).

   With the aid on the extracted ctrl the hold loop reads 42.5 MHz and 58.8 deg, and the
   integrating loop 41.6 MHz and 35.3 deg, at tt (scratch run build/op8/xloop/ext_aid).
   Without the 1,553 wiring capacitors the extracted block reads 495 MHz and 64.1 deg in
   the hold loop and 53.5 deg of common-mode margin, as the schematic does
   (build/op8/xloop/ext_nocw). Removing one group of wiring capacitors at a time gave
   hold-loop readings scattered from 47 to 525 MHz.

   The reading came from the bench. It drove the differential voltage and the
   common-mode current in one run, and the differential current and the common-mode
   voltage in the other, which holds only for a circuit whose two sides are equal. The
   drawn block's sides differ by a few percent (fbp carries 198 fF of wiring and fbn
   205 fF), and the 1 A common-mode current gives a response of thousands of volts at
   the high-impedance feedback side, so a few percent of it swamps the differential
   reading. Each group of capacitors removed changed the imbalance, which is why the
   readings scattered. The loop benches now drive each mode in a run of its own. On the
   extracted block of the lightened layout below they read 342 MHz and 61.5 deg in the
   hold loop, 81.7 MHz and 95.2 deg in the integrating loop, and 51.5 deg of
   common-mode margin at tt, against 385 MHz, 64.9 deg, 87.0 MHz, 96.4 deg and 50.2 deg
   on the schematic (extracted, build/x3_loop_tt). The run costs 143 s of CPU.

Settling of the extracted first integrator
   On the extracted block int1_step is still outside its 0.1% band when its 27.4 ns
   window ends, at ss_cold and at ss_hot, against 22.6 and 24.1 ns on the schematic
   (build/op8/xstep). At ss_hot the error is 1.53% at 20 ns and 0.19% at 27.4 ns, and it
   falls by a factor of about 1.3 a nanosecond, so the band is reached near 30 ns
   (extracted, build/x2_step_ss_hot). The schematic reads 0.50% at 20 ns.

   Scratch runs on the merged netlist at ss_hot with groups of wiring capacitors removed
   give the error when the window ends (build/x1_scratch/step_*). These runs are
   diagnostics only, because the layout has these capacitors.

   .. list-table::
      :header-rows: 1

      * - Capacitors removed
        - Error at 27.4 ns
      * - none
        - 0.190%
      * - top-plate buses to vss, 375 fF
        - 0.193%
      * - summing nodes to vss, 128 fF
        - 0.135%
      * - feedback sides to vss and to their DAC neighbours, 272 fF
        - 0.162%
      * - all three groups, 775 fF
        - 0.106%

   The top-plate buses reach the summing nodes only through the 40 um phase 2 switches,
   so their load hardly matters, while every femtofarad on a summing node or a feedback
   side does. Even with all three groups gone the step misses the window. The rest of the
   wiring, which is spread over the sampling units, the amplifier's own nets and the
   outputs, costs about as much again, and only with all 1,553 capacitors removed does the
   step settle in 23.5 ns.

   The layout was lightened where the list shows a gain. The switches on the feedback side
   (xsr*1 and the clear switches xcl*2 and xcl*3) moved from the bottom row to a row of
   their own below the input pair, so the feedback trunks end at the amplifier's sense
   switches. The feedback trunks keep three free trunk places on each side, and each
   summing-node track has an empty track between it and its vss shields. The feedback
   sides fell from 198 and 205 fF to 164 and 176 fF, their coupling to the DAC neighbours
   from 43 and 32 fF to 11 and 12 fF, and the summing nodes from 127 and 125 fF to 121 and
   123 fF. The array, its dummy ring and its 13:8 interleave are unchanged. The block grew
   from 85,711 to 93,231 um². With the feedback row alone the step read 1.39% at 20 ns
   but still 0.20% at 27.4 ns (extracted, build/x2_step_fbrow_ss_hot). With the
   summing-node spacing as well it reads 1.32% at 20 ns and 0.134% at 27.4 ns, and
   reaches the band near 28 ns (extracted, build/x2_inner_ext_ss_hot). At ss_cold it
   reads 0.117% at 27.4 ns against 0.135% before, also near 28 ns (extracted,
   build/x2_step_ss_cold).

   The saved inner nets of the ss_hot run show what is left. In phase 2 the differential
   error between the summing nodes falls from 35 mV at 2 ns to 1.8 mV at 17 ns, but
   their common mode creeps from 0.98 to 1.011 V over the whole phase, the tail from
   0.320 to 0.332 V and ctrl from 0.889 to 0.892 V, while the outputs' common mode
   moves from 0.873 to 0.883 V. The common mode settles far more slowly than the
   difference, and a drawn block whose two sides differ converts part of that drift
   into a differential error. The schematic is exactly symmetric and shows none of it.
   The layout changes bear this out. The feedback row left the feedback sides 12 fF
   apart instead of 8 fF and settled no faster despite 35 fF less on each side, while
   the summing-node spacing cut the summing nodes' difference to vss from 4.4 to 1.2 fF
   and gained most of the 1 ns. Giving the n side's summing node, feedback side, output
   and top-plate bus the p side's capacitance to vss, a change of at most 4 fF a net,
   took the same run from 0.134% to 0.100% at 27.4 ns (diagnostic run
   build/x1_scratch/step_sym).

   Layout alone therefore misses the 25 ns limit by about 3 ns at both slow corners and
   the schematic's 22 ns aim by about 6 ns. A layout whose two sides match net for net
   would recover part of it. The rest needs a faster first amplifier or a faster
   common-mode loop, whose sizes were not changed here.

Extracted row judged on the schematic
   In signoff/int1.toml the int1_gain row first read "met on the schematic", because the
   bench's loads (the flash, the ladder, the bias block and INT2's sampling switches)
   were listed as cells without a layout. The configuration now lists only int1, with
   the amplifier's and the transmission gate's schematics for its LVS, and the bench
   includes the loads as its own schematics. The row then reads on the extracted block.

Extracted first integrator in the models configuration
   signoff/lasso_notch.toml lists int1 with its layout and the merged extraction that
   signoff/int1.toml signs off (``extracted`` and ``parasitics = "c"``), so every bench
   that holds INT1 simulates the drawn block. The other cells stay schematics, and
   signoff therefore labels these rows "on the schematic". Kind models has no DRC or LVS
   check, so those run only in signoff/int1.toml, but each run of the models
   configuration extracts the block again and matches both netlists in netgen, which
   adds about 8 s.

   Each bench that holds INT1 was run once on the extracted block at one corner
   (int1_step at both of its corners), and mostly also on the schematic with
   ``--schematic`` for comparison (runs build/xtr_* and
   build/xtr_sch_*). ``signoff sim`` takes no fewer than two samples, so the
   coefficient ran seeds 1 and 2.

   .. list-table::
      :header-rows: 1

      * - Bench, corner
        - Figure
        - Extracted
        - Schematic
        - Limit
        - Row extracted
      * - coefficient, tt
        - a_eff, seeds 1 and 2
        - 1.6309, 1.6330
        - 1.6286, 1.6285
        - 1.620125 to 1.629875
        - missed
      * - coefficient, ss_cold
        - a_eff, seeds 1 and 2
        - 1.6270, 1.6274
        - 1.6249, 0.0066
        - 1.620125 to 1.629875
        - met
      * - int1_step, ss_cold
        - settle_ns
        - none, 0.117% off at 27.4 ns
        - 22.61
        - at most 25
        - missed
      * - int1_step, ss_hot
        - settle_ns
        - none, 0.134% off at 27.4 ns
        - 24.14
        - at most 25
        - missed
      * - ota1_loop, ff_cold
        - pm_deg
        - 54.15
        - 57.63
        - at least 55
        - missed
      * - ota1_loop, ff_cold
        - cm_pm_deg
        - 50.61
        - 48.96
        - at least 45
        - met
      * - ota2_loop, ff_cold
        - pm_deg
        - 55.76
        - 56.10
        - at least 55
        - met
      * - startup, ss_cold
        - ready_cycles
        - 7
        - 9
        - at most 32
        - met
      * - modulator, tt
        - notch_mhz
        - 6.4076
        - 6.3939
        - 6.380 to 6.450
        - met
      * - modulator_tt, tt
        - tone_dbfs, power_mw, agreement_db
        - -6.0087, 7.651, 0.017
        - -6.0094, 7.582, 0.018
        - -6.5 to -5.5, 10, 0.3
        - met
      * - model_sndr, tt
        - peak_sndr_db
        - 67.72
        - 67.72
        - at least 56
        - met
      * - int1_gain, tt
        - gain
        - -0.6228
        - -0.6234
        - -0.629875 to -0.620125
        - met

   The schematic's figures of modulator_tt come from the clean CI run, those of the
   coefficient at ss_cold, int1_step at ss_cold and ota2_loop from
   build/op8/signoff_lasso, and the others from the
   ``--schematic`` runs. The loop bench's a0_db and cm_loop_ratio come from its
   amplifier-alone copy and read 80.60 dB and 1.61 on both netlists. In the modulator
   run the fitted loop moves more than the notch does, with loop_a at 1.6023 against
   1.6139 and loop_d at 0.9764 against 0.9983.

   The two tt seeds of the coefficient read 0.14% and 0.28% above the schematic. The
   saved inner nets of seed 2 (build/xtr_diag/coef_tt2_ext and coef_tt2_sch) show a
   steady orbit with no common-mode cycle, with the summing nodes' common mode at
   1.055 V, ctrl at 0.930 V and the tail at 0.364 V at the end of every phase 2. In the
   last 5 ns of phase 2, x1 still moves by 0.39 mV on the extracted block against
   0.06 mV on the schematic, and the summing nodes' common mode rises by 16 mV through
   the phase against 7.5 mV. The wiring's own ratio does not explain the shift. Adding
   each group's parallel wiring to its units gives a 13:8 ratio 0.16% high on the p
   side and 0.27% low on the n side. The shift goes with the slower settling that
   int1_step shows, but no run has separated the two. At ss_cold both seeds found their
   operating point by gmin stepping, and seed 2, which falls into the common-mode cycle
   on the schematic, reads inside the limit.

   int1_step gives the figures of "Settling of the extracted first integrator" (at
   ss_hot 1.33% at 20 ns, 0.134% at 27.4 ns and the band near 28.3 ns, at ss_cold
   0.85%, 0.117% and near 28.0 ns). The inner
   nets of the ss_hot run (build/xtr_diag/step_ss_hot_ext) show the differential error falling by a
   factor of 1.39 a nanosecond without ringing, while over phase 2 the summing nodes'
   common mode rises from 0.998 to 1.011 V, the tail from 0.322 to 0.332 V and the
   outputs' common mode from 0.875 to 0.883 V.

   In ota1_loop at ff_cold the hold loop's crossover falls from 455 to 387 MHz and its
   margin from 57.6 to 54.2 deg. The operating points agree within 1 mV at the outputs,
   summing nodes, ctrl and tail (build/xtr_diag/loop_ff_cold_ext and
   loop_ff_cold_sch), so the loss comes from the wiring capacitance and not from the
   bias.

   model_sndr finds each unit of INT1 by the nets of its plates, because the extracted
   netlist numbers its devices. It finds 102 units in 22 groups on both netlists, and
   it leaves out the extraction's 77 other MIM devices (66 dummies with both plates
   on one net, and 11 amplifier capacitors). Every unit has the schematic's size, so the
   capacitor deck and all the model's parameters at tt are the same on both netlists. The model therefore sees neither the wiring nor the slower settling, whose
   residual it estimates from the amplifier alone.

   These were not run on the extracted block: the coefficient at ss_hot and ff_cold and
   seeds 3 to 20, ota1_loop at ss_cold and ss_hot, ota2_loop at tt, ss_cold and ss_hot,
   startup at tt, ss_hot and ff_cold, modulator at ss_cold, ss_hot and ff_cold, and
   model_sndr at ss_cold, ss_hot and ff_cold. An earlier run on the same netlist gives
   ota1_loop at tt 61.5 deg (build/x3_loop_tt), and int1_gain holds at every corner in
   signoff/int1.toml.

   ota1_loop was then run extracted at tt, ss_cold and ss_hot, and startup at ss_hot
   (runs build/int_loop1_CORNER and build/int_startup_ss_hot). The hold-loop margin
   reads 61.5, 57.1 and 67.6 deg and the common-mode margin 51.5, 50.8 and 51.1 deg.
   The start-up is ready after 9 clocks. So of the first amplifier's margins only the
   ff_cold one misses, and int1_settling and ota1_phase_margin stand on the pending list
   with these figures.

Whole-circuit operating point on the drawn first integrator
   The first clean CI run with the drawn INT1 in the models configuration failed at tt.
   modulator and modulator_tt found no operating point: dynamic gmin, true gmin and
   source stepping failed, and the transient search stopped with "timestep too small"
   at node clk. The same decks had converged through the transient search in a local
   run the hour before. The two extractions held the same devices and the same 1,561
   capacitors, but Magic had written the capacitors in another order, and the element
   order steers ngspice's search. The whole-circuit benches also started the clock
   low, so their operating point fell in phase 2 with clear asserted.

   scripts/merge_fingers.py now sorts the capacitors by their nets and renames them,
   so every extraction of the same layout gives the same netlist (tested in
   tests/test_merge_fingers.py), and benches/modulator.sp starts the clock high, so the
   operating point falls inside phase 1 as in the other transient benches. After the
   change the modulator bench at tt reached its operating point by dynamic gmin
   stepping alone (run build/fix_mod_tt).

   Every bench that holds INT1 still includes spice/int1.spice after the sign-off's
   cells, so ngspice warns that it ignores a second definition of int1 and simulates
   the extracted one, which comes first.

Hold-loop margin of the drawn block at ff_cold
   Two changes were tried on scratch copies of the extracted netlist, with the
   schematic changed to match, in ota1_loop at ff_cold. A longer compensation resistor
   did not help. At 4.87, 5.5 and 6.3 um the margin reads 54.15, 54.16 and 53.58 deg, so
   the zero already sits near its best place. A second stage of 56 fingers in place of
   48 reads 55.29 deg, but its int1_step at ss_hot still misses the window, and the
   scratch copy carries none of the wiring that the wider stage would add. Neither is
   kept. The margin and the settling both need a faster first amplifier, which waits
   for the next amplifier pass.

Latch nets stopped ngspice
   With a 20 ps step the phase bench stopped with "timestep too small" at the first
   falling clock edge, and its operating point took 22 s of gmin stepping. The bench
   uses a 0.2 ns step, uic and KLU.

Amplifier attempts on the open limits
-------------------------------------

The first amplifier has been through three recorded passes. Each pass was run at all four
corners on the loop benches and on the step bench, from schematic netlists.

.. list-table::
   :header-rows: 1

   * - Pass
     - Change
     - Worst margin, differential / common mode
     - Step settling at ss
     - DC gain, worst
   * - 1
     - telescopic first stage, lvt PMOS second stage, two common-mode loops
     - 58.7 / -64.8 deg (replica network)
     - 31.7 ns (replica, ss_cold)
     - 70.0 dB
   * - 2
     - one common-mode loop through the first-stage loads
     - 43.7 / 30.0 deg (ss_cold)
     - 26.9 ns (ss_cold)
     - 68.4 dB
   * - 3
     - wider common-mode switches, bias bypass capacitors, 720 uA second stage
     - 55.0 / 57.4 deg (ff_cold)
     - 26.8 ns (ss_cold)
     - 68.4 dB
   * - 4
     - first stage loaded only through the common-mode mirror, a common-mode pair, a
       resistive sense switched in by clear, top plates 0.1 V above vcm, 0.5 um second
       stage
     - 40.6 / 47.5 deg (ff_cold)
     - 23.0 ns (ss_cold)
     - 80.8 dB (ss_hot, amplifier alone)
   * - 5
     - 0.35 um second stage of 48 fingers, 280 uA tail, cascode gate on the tail, own-output
       sampling switch at w = 4, 1.4 kohm nulling resistor
     - 58.2 / 42.7 deg (ff_cold / ss_cold)
     - 24.3 ns (ss_cold)
     - 77.7 dB (ss_hot)
   * - 6
     - transmission-gate sense switches, common-mode division of 12 um (first amplifier)
       and 18 um (second)
     - 57.6 / 49.0 deg (ff_cold)
     - 22.5 ns (ss_cold), 24.1 ns (ss_hot)
     - 76.4 dB (ss_hot)
   * - 7 (not kept)
     - tail of 56 quarter units on its own gate and a ctrl capacitor of 14 um, in both
       amplifiers and then in the first only, with and without 10 uA kept in the mirror
       diode, clear senses of 3, 20 and 40 kohm
     - 57.6 / 49.4 deg (ff_cold / ss_hot), run build/amp/w1
     - not run
     - 76.1 dB (ss_hot), run build/amp/w1

Pass 6 was run at all four corners on both loop benches and at both slow corners on the
step bench, from schematic netlists with nominal devices. The figures of passes 4 and 5
come from the corners that the table names.

Pass 3 meets every locked margin at every corner, and it was the design until pass 6.
Its continuous-time common-mode margin does not show the discrete-time behaviour of the
switched-capacitor loop. At ss, in the resonator and step benches, the first amplifier's
common mode falls into a rail-to-rail limit cycle that changes sign every phase, for
14 of 20 mismatch seeds at ss_cold and 11 of 20 at ss_hot. That is the cause of the open
coefficient, notch, start-up and settling rows at the slow corners. The next pass must
bring the sense-to-control charge-sharing gain of the alternating sense pairs down, so
that the common-mode error shrinks every phase instead of overshooting, and must check
it with a transient of the integrator at ss over mismatch seeds, not only with the loop
probe.

Pass 6 met every locked margin at every corner: the first
amplifier's differential margin is 57.6 deg at its worst corner, ff_cold, and its
common-mode margin 49.0 deg; the second amplifier's are 56.1 and 55.7 deg, both at
ff_cold. The first integrator settles in 22.5 ns at ss_cold and 24.1 ns at ss_hot,
inside 25 ns but short of the 22 ns aim at ss_hot, where the ladder takes about 2 ns.
The gain over +-0.4 V a side is 76.4 dB at ss_hot and 78.3 dB at tt, short of 80 dB. The
common-mode loop ratio from vcm + 0.05 V up, where the summing nodes stay after release,
is 2.9 to 9.1 for the first amplifier and 1.8 to 5.7 for the second, and it falls to 0.4
to 1.6 at the levels that the first clocks of clear reach. Before the new chopper
drive the resonator fell into the common-mode cycle for 4 of 20 seeds at ss_cold and 2
of 20 at ss_hot (against 14 and 11 in the first cut), and none at tt or ff_cold. With
the top plates at tp2 its coefficient carried the offset of "Coefficient moved by the top-plate level": over 20
seeds the other runs read 1.6293 to 1.6316 at ss_cold, 1.6366 to 1.6413 at tt, 1.6316 to
1.6373 at ss_hot and 1.6430 to 1.6492 at ff_cold (coefficient bench, schematic, clean
CI run).

Pass 7 tried the changes in the notes from "Tail out of saturation at vcm" to "Common
mode through clear". Each was run on the coefficient bench over 20 seeds at the four
corners, and none brought the row inside its limit. The version with the wide tail and
the 3 kohm sense in both amplifiers (run build/amp/w1, schematic) met every margin and
the startup row (8 to 12 cycles), and its running common-mode loop ratio rose to 5.0 and
3.7 at ss_cold. But 17 of its 80 coefficient runs missed, 12 of them below 1.62 after the
common mode had cycled through clear, against 21 for pass 6 with the new chopper drive,
of which 6 read below 1.62 and 15 just above the limit. With the wide tail in the first
amplifier only, 9 of the 20 runs at tt missed (run build/amp/h1, stopped after tt). A
functional miss weighs more than a miss of 0.05%, so the design stays at pass 6.

With the new chopper drive the sign-off run of pass 6 (run build/amp/signoff_pass6,
schematic, the same netlists as the clean CI run) reads the coefficient at
1.6281 to 1.6310 at tt and 1.6277 to 1.6317 at ff_cold, with 6 and 5 seeds above
1.629875. At ss_cold 4 seeds read 0.18 to 0.51 and one 1.6117, and the others 1.6249 to
1.6271. At ss_hot one seed reads 0.97 and the others 1.6268 to 1.6332, four of them
above the limit. The notch reads 6.394, 6.394, 6.419 and 6.410 MHz, the startup bench is
ready after 10, 9, 9 and 8 cycles, and INT1 settles in 22.61 ns at ss_cold and 24.14 ns
at ss_hot. resonator_coefficient stays open.

With the bench phases started inside phase 1 (run build/op8/signoff_lasso, the same
amplifiers) the coefficient reads 1.6280 to 1.6326 at tt and 1.6277 to 1.6313 at
ff_cold, with 4 and 5 seeds above the limit. At ss_cold seeds 2 and 16 read 0.0066 and
1.5976 and the others 1.6249 to 1.6278. At ss_hot seed 18 reads 0.3045 and the others
1.6268 to 1.6300, one of them above the limit. 13 of the 80 runs miss, against 21.

Bench CPU time
--------------

One ngspice thread a run, measured as the wall time of each run in the local sign-off
run build/op8/signoff_lasso, where six runs shared the eight cores, with the bench
phases started inside phase 1. The whole models configuration took 20 minutes. The
same netlists took about 1.5 to 2 times as long in the clean CI run of the chopper
drive, the unchanged block benches too, so the machine's speed varies, and the CPU
total of a CI run varies with it.

.. list-table::
   :header-rows: 1

   * - Bench
     - Clocks
     - Time a run
   * - coefficient
     - 15 (3 in clear)
     - 17 to 38 s, and up to 173 s where ngspice's transient search finds the
       operating point (9 runs at ss_cold)
   * - int1_step
     - 11.5 (3 in clear)
     - 44 to 47 s
   * - int1_gain
     - 13 (5 in clear)
     - 25 to 33 s on the schematic, 65 to 76 s extracted one device a finger
       (build/xtr/g0, g1), about 50 s extracted with merged fingers
       (build/x2_signoff_int1)
   * - ota1_loop, ota2_loop
     - AC, one operating point and four probe runs
     - 40 to 83 s on the schematic with two probe runs, 143 s extracted with merged
       fingers and four probe runs (build/x3_loop_tt)
   * - modulator
     - 50 (2 in reset)
     - 212 to 282 s
   * - modulator_tt
     - 162 (2 in reset)
     - 707 s of CPU (4.4 s a clock), which the bench prints
   * - startup
     - 30 (about 6 in reset and clear)
     - 162 to 184 s
   * - phases
     - 16
     - 35 to 50 s
   * - strongarm, ladder, tgate
     - short transients and DC
     - under 10 s
   * - logic_reset
     - Icarus
     - under 1 s
   * - logic_bench
     - Icarus, 160 clocks (5 in reset)
     - under 1 s
   * - model_sndr
     - five block decks, then 12 model runs of 16,896 clocks
     - 17.2 to 21.6 s of CPU, which the bench prints (build/blocks_sndr, two at a time)
   * - model_sfdr
     - five block decks, then one model run of 16,896 clocks
     - 16.7 to 24.3 s of CPU at ss_hot, 6.65 CPU-minutes for its 20 runs against 4.40
       before (build/blocks_sfdr_ss_hot and build/base_sfdr_ss_hot, two at a time)

The last clean CI run, four runs at a time, took 42 min 32 s and 161.3 CPU-minutes for
both configurations, builds, tests and the planted faults included, with INT1 extracted
in both. In it model_sndr took 12.3 to 13.4 s a run and model_sfdr 12.0 to 19.5 s, 21.6
CPU-minutes for its 80 runs. modulator_tt took 1,085.6 s of CPU for its 162 clocks of
transistors (6.7 s a clock) and 0.005 s for the model on the same clocks (about 30 us a
clock), measured side by side in that run. The run before it took 35 min 42 s and 134.7
CPU-minutes by the shell's clock, and it failed at the operating point that the note "Whole-circuit operating point on the drawn first
integrator" describes.

The extracted INT1 costs CPU mostly through its device count. The sign-off's own
extraction gives one device a finger, 602 transistors against 182 with their fingers
merged, and its 1,553 wiring capacitors (1,561 in the lightened layout) cost little. The
table gives one coefficient run of each seed, timed as its ngspice process.

.. list-table::
   :header-rows: 1

   * - Netlist of INT1
     - tt, seed 1
     - tt, seed 2
     - ss_cold, seed 1
     - ss_cold, seed 2
   * - extracted, one device a finger
     - 76 s
     - 481 s, transient search
     - 463 s, transient search
     - 566 s, transient search
   * - extracted, fingers merged
     - 39 s
     - 50 s
     - 41 s
     - 50 s
   * - fingers merged, wiring capacitors removed (diagnostic)
     - 35 s
     -
     -
     -

The runs are in build/x1_coef_before_tt, build/x1_coef_before_ss_cold,
build/x1_coef_after_tt, build/x1_coef_after_ss_cold and build/x1_scratch/tt1_nocw. On
the merged netlist int1_step costs 67 s at ss_hot against 44 to 47 s on the schematic,
int1_gain about 50 s a corner, and ota1_loop, with its four probe runs, 143 s at tt.

With INT1 extracted in the models configuration, each bench that holds it was timed
on both netlists on the same day, one ngspice process a run, with at most two runs at
once. The projection multiplies each run by the number of runs that the configuration
makes and keeps the benches without INT1 (phases, strongarm, ladder, tgate and the
logic, about 290 s) as they are.

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - Runs in the configuration
     - Extracted
     - Schematic
   * - coefficient, tt
     - 80
     - 36 and 39 s
     - 26 and 29 s
   * - coefficient, ss_cold
     - (of the 80)
     - 23 and 21 s
     - 780 s for 20 seeds, 9 of them through the transient search
   * - int1_step, ss_hot
     - 2
     - 57 s
     - 55 s
   * - int1_step, ss_cold
     - (of the 2)
     - 96 s
     - 44 to 47 s in the first table
   * - int1_gain, tt
     - 4
     - 26 s
     - 28 s
   * - ota1_loop, ff_cold
     - 8 with ota2_loop
     - 133 s
     - 145 s
   * - ota2_loop, ff_cold
     - (of the 8)
     - 150 s
     -
   * - modulator, tt
     - 4
     - 339 s
     - 296 s
   * - modulator_tt, tt
     - 1
     - 1,078 s
     - 940 s in the clean CI run
   * - startup, ss_cold
     - 4
     - 191 s
     - 155 s
   * - model_sndr, tt
     - 4
     - 27.1 s
     - 27.2 s

On these figures the models configuration costs about 116 CPU-minutes on the schematic
and 128 to 138 CPU-minutes extracted, 10 to 19% more. The range is the coefficient at
ss_cold. If its 20 seeds find their operating point by gmin stepping, as seeds 1 and 2
did, they cost about 440 s, and if 9 of them still need the transient search they cost
about 1,060 s. The corners not run are assumed to cost what the run above costs, and
ota2_loop on the schematic what ota1_loop costs. The schematic's figures in this table are higher than those of the first
table, and model_sndr, which holds no INT1 transistors, took 27 s in these runs against
20.4 s before, so the machine ran slower here.

The first cut's whole circuit cost about 7 s of CPU a clock at tt with KLU, 1.3 times
less than with ngspice's default solver and with identical results to 0.1 mV.

Systematic error of the resonator coefficient
---------------------------------------------

Over 20 mismatch seeds the coefficient bench centred at 1.6266 at tt and read up to
1.6317 at ff_cold, while mismatch alone spreads about 0.13% either way. The cause was
found on nominal devices (no mismatch) with the coefficient bench's circuit in scratch
decks that replace one kind of element at a time. These decks are not committed. Every
figure below is a schematic simulation of 16 clocks fitted by the bench's own fit, with
the bench's reltol of 1e-3 unless a row says otherwise. The scratch decks ran without
the HSPICE compatibility mode that sign-off sets. With it, the as-drawn circuit read
1.62705 and the moved chopper 1.62200 at tt, the same as without it.

.. list-table::
   :header-rows: 1

   * - Circuit
     - a at tt
     - a at ff_cold
   * - as drawn
     - 1.62706 (+0.127%)
     - 1.63042 (+0.333%)
   * - as drawn, reltol 1e-4
     - 1.62663 (+0.100%)
     -
   * - ideal amplifiers (gain 1e6), real switches and capacitors
     - 1.62505 (+0.003%)
     - 1.62503 (+0.002%)
   * - real amplifiers, ideal charge-free switches with no junctions
     - 1.62277 (-0.137%)
     -
   * - ideal amplifiers and ideal switches
     - 1.62499 (0.000%)
     -
   * - second integrator's chopper moved (see below)
     - 1.62200 (-0.184%)
     - 1.62239 (-0.161%)
   * - chopper in place, driven by non-overlapping lines (0.4 ns gaps)
     - 1.62394 (-0.065%)
     - 1.62336 (-0.101%)
   * - chopper moved, ideal amplifiers with 71.6 dB of gain
     - 1.62224 (-0.170%)
     -
   * - chopper moved, ideal amplifiers with 80 dB of gain
     - 1.62398 (-0.063%)
     -

The fit, its forcing terms and the capacitor model are exact. With ideal amplifiers and
ideal switches the fit returns 1.62499. The kit's MIM model is a plain area-and-edge
capacitor with no bottom-plate or parasitic term, so 13 and 8 equal drawn units give
exactly 13:8, and the top-plate buses, wire loads and switch junctions moved a by no
more than 0.003% in the ideal-amplifier runs. The sampling instant within phase 2 (50,
55 or 60 ns) changes a by less than 1e-5, and fitting the last 12 clocks in place of 16
moves it by 0.01 to 0.02%. The simulator's tolerance accounts for 0.027% at tt.

The error therefore lies in the amplifiers and in how the real switches act with them.
To see where, the per-clock samples of the as-drawn runs were fitted one integrator at
a time (x1 at the end of phase 2 against the x1 and x2 that phase 1 sampled).

.. list-table::
   :header-rows: 1

   * - Run
     - First integrator's self-gain (ideal -0.625)
     - Second integrator's self-gain (ideal -1)
     - Second integrator's x1 weight (ideal 0.375)
   * - as drawn, tt
     - -0.62286
     - -1.00418
     - 0.37598
   * - as drawn, ff_cold
     - -0.62287
     - -1.00749
     - 0.37728
   * - ideal switches, tt
     - -0.62340
     - -0.99938
     - 0.37460
   * - chopper moved, ff_cold
     - -0.62285
     - -0.99947
     - 0.37457
   * - chopper on non-overlapping lines, tt
     - -0.62286
     - -1.00106
     - 0.37508
   * - chopper on non-overlapping lines, ff_cold
     - -0.62287
     - -1.00043
     - 0.37480

Second integrator gained 0.4 to 0.8% a clock through its chopper
   The second integrator's self-gain must lie just inside -1. As drawn it was -1.0042 at
   tt and -1.0075 at ff_cold, and the resonator's trace is the sum of the two
   self-gains, so this alone raised a by 0.26% and 0.46%. The waveform of the ff_cold
   run (clock 12) showed the amplifier's output at 315.06 mV at the end of phase 2 and
   317.89 mV in the next phase 1, a step of 0.9%, while its summing-node difference
   moved only from -71 to -81 uV. The step happened while chop moved. The output chopper
   then swaps the parasitic capacitance of the x2 lines onto the opposite outputs and
   kicks them apart by a charge proportional to x2, and the summing nodes swung 42 mV
   apart. At the same moment both halves of the top-plate chopper conduct for a fraction
   of a nanosecond. Placed between the top-plate switches and the summing nodes, they
   joined the two floating summing nodes through the chopper node, and part of the
   kicked charge crossed from one integrating capacitor to the other. With the chopper
   moved to the bus side of the top-plate switches, where its short joins only the
   top-plate buses, which phase 1 resets, the self-gain reads -0.9995 and the x1 weight
   0.3746, both the finite-gain values. The move waits for the amplifier rework, for
   the reasons below. The short is the main path. With the chopper in its old place
   but its two halves driven by separate lines that leave 0.4 ns with both halves off
   around the output chopper's edge, the self-gain reads -1.0011 at tt and -1.0004 at
   ff_cold. What remains is the charge that the floating chopper node carries from one
   summing node to the other.

First amplifier's gain falls between the phases
   In the ff_cold run the first amplifier's output over its summing-node difference was
   about 4,400 at the end of phase 2 and 3,000 at the end of phase 1, because the
   summing nodes' common mode rises from 0.934 to 0.970 V and the tail from 0.27 to
   0.30 V when the summing nodes float. x1 at the top-plate sampling instant was
   360 to 380 ppm smaller than at the end of phase 2, plus 0.2 mV. The difference is
   static: x1 moves by less than 20 ppm from 15 ns into phase 1 to the sampling
   instant, so the kick of the sampling capacitors and the flash has died out, and the
   13-unit bottom plates follow x1 within 15 ppm when phase 1e falls. The step lowers a
   by about 0.04% and is part of the finite-gain error below.

What remains is the amplifiers' finite gain. With the chopper moved the error is -0.18%
at tt and -0.16% at ff_cold, the same as that of ideal amplifiers of 71.6 dB, and it
falls to -0.06% at 80 dB. The systematic error comes under 0.1% at every corner only
with both changes: a cure of the chopper error (the chopper on the bus side of the
top-plate switches, or the drive described next), and the 80 dB of DC gain that the
plan asks of both amplifiers over the output swing. Moving the chopper alone turns today's +0.13% at tt into -0.18%, because
the two errors partly cancelled. The chopper move also lightens the summing nodes, and
on today's amplifiers that strengthens the common-mode latch and lowers the second
amplifier's hold-loop margin, as the notes below show, so spice/int2.spice keeps the
old order until the amplifier rework can be run with it.

Driving the chopper's two halves from separate non-overlapping lines is the other
cure. It keeps the summing nodes as they are, so it leaves the common-mode start and the
hold-loop margin alone, but it needs two more chop lines from the phase generator,
which leave both halves off for a moment around the output chopper's edge (0.4 ns was
tried), and four more ports on the second integrator. It was tried in a scratch copy of the project with bench sources
for the four lines (coefficient bench, 20 seeds, schematic). At tt every seed read
1.6227 to 1.6254 (centre about 1.6240, -0.06%). At ff_cold 19 seeds read 1.6217 to
1.6245 (about -0.11%) and seed 9 lost its common mode (0.033), as one seed in 19 did
before. Against the moved chopper, the residual chopper charge adds 0.12% at tt and
0.06% at ff_cold on the nominal runs. If it does not change with the amplifiers' gain,
this cure would read about +0.06% at tt and near zero at ff_cold with amplifiers of
80 dB. That was not run.

The drive is now built (see "Chopper halves timed from the chop register"). Over 20
seeds the coefficient reads 1.6281 to 1.6310 at tt (run build/chop_coef_tt) and 1.6277
to 1.6317 at ff_cold (run build/chop_coef_ff_cold), against 1.6366 to 1.6413 and 1.6430
to 1.6492 before, from the schematic with the top plates at tp2. Five or six seeds at
each corner still read above 1.629875.

Second integrator still gains 0.5% a clock
   On the nominal run at tt with the new drive, fitted one integrator at a time as
   above, the second integrator's self-gain is -1.0052 and its x1 weight 0.3772, and
   the first integrator's self-gain is -0.6244 (scratch copy of the coefficient deck
   that also samples x2, schematic). With vsum at vcm the same fit gives -1.0055. A
   scratch run that holds both halves off for 2.2 ns, until 0.5 ns before phase 1,
   gives -1.0052 and a = 1.6293, so the remaining error does not come from the halves'
   timing inside the gap. The same runs show the second integrator's summing nodes
   leaving clear 0.57 V above its outputs' common mode (clear_cm2_mv = 570 in run
   build/chop_coef_nominal_tt), as they did with the old drive (650 mV on seed 11,
   scratch run). The cause is in the next note.

Second integrator gained through its common-mode sense
   The 0.5% comes from the second amplifier's common-mode sense. Its pair B lets go of
   fbp and fbn as phase 2 ends, 0.5 ns before the top-plate chopper's leaving half
   opens. The channel charge that each sense switch leaves on its output follows that
   output's level, so the two outputs are kicked apart by a part of x2, and the summing
   nodes follow through the integrating capacitors. The leaving half opens while they
   still ring, so each chopper node keeps the summing node's unsettled level, and the
   entering half hands that level to the opposite summing node.

   The figures come from nominal runs of the coefficient deck (no mismatch) that also
   sample x2 and save the second integrator's inner nets, under build/scratch, from the
   schematic with sign-off's spice init. In clock 9 at tt, with x2 at 170 mV, the
   summing nodes stood 18 uV apart at the end of phase 2. After phase 2 fell they were
   0.68 mV apart, and as the leaving half opened the chopper nodes kept 0.70 mV between
   them (1.2214 and 1.2221 V), while the half's own channel charge lifted the summing
   nodes' common mode by 96 mV. The output chopper's edge then swung the summing nodes
   44 mV apart, and the entering half joined each to the other chopper node. The
   difference of the voltages across the two integrating capacitors read 171.41 mV in
   the next phase 1 against 170.20 mV at the end of phase 2, a gain of 0.71%. Over clocks
   4 to 13 the summing nodes stood 0.33% of x2 apart as the half opened, the chopper
   nodes kept 0.39%, and each clock added 0.67% of x2, which puts about 340 fF on each
   chopper node, as the junction and overlap estimate does.

   The 0.57 to 0.67 V at release is not the cause. At that instant the second
   amplifier's outputs are at 0 V, with the summing nodes at 0.67 V and the tail at
   76 mV, and the outputs are back at 1.03 V by the end of the next phase 2. Fitted from clock 4 or 5 in place
   of clock 3, the self-gain is the same within 0.0002.

The table gives the nominal runs at tt that change one thing at a time (folders under
build/scratch). Each fit takes x2 and x1 at the end of phase 1 and x2 at the end of the
next phase 1, and a is the bench's own fit.

.. list-table::
   :header-rows: 1

   * - Run
     - Change
     - Self-gain (ideal -1)
     - x1 weight (ideal 0.375)
     - a
   * - base
     - none
     - -1.00562
     - 0.37708
     - 1.62962
   * - e1b_ideal_pair_b_out
     - charge-free switches in place of pair B's output switches
     - -1.00027
     - 0.37578
     - 1.62509
   * - e1_ideal_cmfb_out
     - charge-free output switches in both pairs
     - -1.00075
     - 0.37519
     - 1.62483
   * - e2_chop_late
     - chopper halves and chop 1.5 ns later in the gap
     - -0.99893
     - 0.37480
     - 1.62324
   * - e5_ota2_early_phases
     - the second amplifier's phase inputs on p1e and p2e
     - -0.99826
     - 0.37438
     - 1.62246
   * - e3_ideal_equalizer
     - a charge-free switch joins the chopper nodes while both halves are off
     - -1.00279
     - 0.37603
     - 1.62686
   * - e6_dummy_half
     - dummies of half the sense switch
     - -0.99992
     - 0.37483
     - 1.62402
   * - e6_dummy_full
     - dummies of the whole sense switch
     - -0.99416
     - 0.37263
     - 1.61835

An earlier sense or a later chopper changes the figure, and an earlier sense even turns
its sign, so the error is a ringing transient that the leaving half samples rather than
a charge that stays. Joining the two chopper nodes only halves it, because each summing
node has already given its chopper node the unsettled charge by then. Neither timing
change is a cure: the gap has no room for a later chopper, and the sign of the residue
depends on where the ring stands.

Dummies on the sense switches
   Dummies on fbp and fbn, driven by the complement lines, take back the charge that the
   sense switches leave. The share that still stands on the summing nodes when the
   leaving half opens cancels at 0.43 of the sense switch at tt, ff_cold and ss_hot but
   at 0.19 at ss_cold, so a half-size dummy moves ss_cold 0.22% low. The dummies are
   built at 0.3 (nfet 1.2/0.15 and pfet 1.8/0.35 a side), which leaves every corner
   within 0.11% on the nominal runs. They sit in the second integrator and not in the
   amplifier, because the first integrator has no chopper node and is not affected.

.. list-table::
   :header-rows: 1

   * - a on the nominal run
     - no dummy
     - half size
     - 0.3 (built)
   * - tt
     - 1.62962
     - 1.62402
     - 1.62631
   * - ss_cold
     - 1.62583
     - 1.62136
     - 1.62314
   * - ss_hot
     - 1.62852
     - 1.62255
     - 1.62492
   * - ff_cold
     - 1.62942
     - 1.62431
     - 1.62646

The runs are base, e6_dummy_half and s_third_tt at tt, and c_plain_CORNER,
c_dummy_CORNER and s_third_CORNER at the other corners, all under build/scratch. With
the 0.3 dummies the second integrator's self-gain reads -1.0022 at tt and ff_cold,
-0.9985 at ss_cold and -1.0003 at ss_hot.

Over 20 seeds with the dummies the coefficient reads 1.6246 to 1.6293 at tt (run
build/self_coef_tt) and 1.6246 to 1.6283 at ff_cold (run build/self_coef_ff_cold),
against 1.6280 to 1.6326 and 1.6277 to 1.6313 before, from the schematic. Seed 10 at tt
reads 1.6293 because its first clock after clear is still recovering, and fitted from
the second clock it reads 1.6254. Seeds 1 and 2 read 1.6221 and 1.6242 at ss_cold (run
build/self_coef_ss_cold) and 1.6243 and 1.6258 at ss_hot (run build/self_coef_ss_hot).
Seed 2 at ss_cold fell into the common-mode cycle before and read normally here, but
whether the dummies bear on that cycle was not examined. The dummies load the outputs
slightly in the hold network, so the second amplifier's differential margin in
ota2_loop falls from 56.10 to 55.88 deg at ff_cold and from 67.24 to 67.02 deg at
ss_hot (runs build/self_ota2_CORNER against build/base_ota2_CORNER, schematic). Its
common-mode margin moves by less than 0.13 deg and its gain not at all. The startup
bench at ss_cold is ready after 9 clocks (run build/self_startup_ss_cold, schematic).

The bench's reltol of 1e-3 adds about +0.03%, which the budget can carry, so the bench
keeps it to save about 16% of its CPU time (82 s against 70 s a run at tt).

Moving the chopper slowed the second integrator's common-mode start
   Over 20 mismatch seeds at tt (coefficient bench, run build/cross/coef_tt_fix,
   schematic) the moved chopper gave 1.6209 to 1.6276 for 16 seeds, and 1.3825,
   1.4630, 1.5404 and 1.6105 for seeds 3, 6, 14 and 5. The waveform of seed 3 showed
   both amplifiers starting latched, as every seed does today, but the second one
   escaped later. Its output common mode was 0.000 V at the end of phase 1 in clock 2
   and 0.058 V in clock 4, against 0.944 and 0.900 V with the chopper in its old place,
   and settled only in clock 7, after the fit's window opens at clock 4. Fitted from
   clock 8 the same run reads 1.62168, the finite-gain value. The likely cause is that
   the chopper node and two chopper switches no longer load the summing nodes, about
   300 fF each by the junction and overlap estimate, so in phase 1 a summing node
   follows its output common mode more closely and the positive common-mode path is
   stronger. At ff_cold (run build/cross/coef_ff_fix, 20 seeds, schematic) 19 of 20
   seeds read between -0.035 and 0.702. In seed 1 the second amplifier's output common
   mode was 0.000 V, its summing nodes 0.02 to 0.19 V and its tail 0.000 V at the end
   of every phase 1 from clock 1 to the end, and its output common mode 1.30 V in
   every phase 2: the latch of the first transistor cut, now in the second integrator.
   The chopper change must therefore land with the clear function and the common-mode
   rework of the amplifiers, and the coefficient row must be run again over 20 seeds at
   every corner with both.

Moving the chopper cost the second amplifier's hold-loop margin
   With the lighter summing nodes the phase-1 hold loop of the second amplifier has a
   larger feedback factor. On the ota2_loop bench (run build/cross/ota2_fix, schematic)
   its crossover is 275 MHz at tt and 304 MHz at ff_cold, and the margin 59.5 and
   52.6 degrees, against 63.8 and 61.0 degrees before the change, so ota2_phase_margin
   misses 55 degrees at ff_cold. At ss_cold and ss_hot (run build/cross/ota2_fix_ss)
   it keeps 84.3 and 68.2 degrees. The phase-2 loop keeps 82 degrees or more. The second
   amplifier's compensation must be set for the lighter summing node in the same rework.

Crossings
---------

Each block's shortest bench runs once at the crossings of the specification's ranges,
outside CI. The configuration benches/crossings.toml includes signoff/lasso_notch.toml,
so it shares its cells, benches and rows. It adds three corners, the row
crossing_coefficient, and the overload bench with its row (see Overload recovery). CI
never reads it, because it runs only the configurations in signoff/. You start the run
with ``make crossings``. It writes build/crossings/table.rst even when a row misses, then fails with
sign-off's status. It runs ``signoff sim`` with ``--samples 0``, so the sampled
coefficient row is left out, and the row crossing_coefficient runs the coefficient
bench once at each corner on nominal devices.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - Supply
     - Temperature
     - Resistors and capacitors
   * - ss_cold
     - ss
     - 1.71 V
     - -40 C
     - high
   * - ff_hot_low
     - ff
     - 1.71 V
     - 85 C
     - low
   * - ss_passives_low
     - ss
     - 1.71 V
     - -40 C
     - low
   * - ff_passives_high
     - ff
     - 1.89 V
     - -40 C
     - high

The slow and cold crossing is the locked ss_cold corner, which is repeated here so
that the table holds every crossing. The fast and hot corner at low supply keeps the
fast process's low resistors and capacitors. ss_passives_low puts the slow transistors
at the end of the range where the switches and the amplifier's headroom are weakest
(1.71 V, -40 C) against the smallest compensation capacitors and nulling resistors,
which take away phase margin, and against the smallest unit capacitors, beside which
the fixed parasitics weigh most. ff_passives_high puts the fast transistors at the
corner where the first amplifier's margin was lowest (1.89 V, -40 C) against the
largest loads and the slowest reference string.

The table below comes from the run build/crossings (``make crossings``, schematic
netlists, nominal devices, one run a bench and corner) on the amplifiers of pass 6 with
the chopper drive and the bench phases started inside phase 1. It replaces a run on
the same amplifiers before the chopper lines, and a first run on the first cut's
amplifiers, which showed the common-mode latch at both slow crossings and the
amplifiers' gain falling to 46 dB at ff_hot_low. sign-off reports no int1_settling
figure at any crossing, because the step bench's own measurement fails at two of them:
INT1 settles in 22.61 ns at ss_cold and 16.85 ns at ss_passives_low, and is still
outside its band when the 27.4 ns window ends at ff_hot_low and ff_passives_high.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - Limit
     - ss_cold
     - ff_hot_low
     - ss_passives_low
     - ff_passives_high
     - Sign-off's verdict
   * - ota1_phase_margin (ota1_loop)
     - at least 55 deg
     - 61.966
     - 56.737
     - 71.874
     - 59.32
     - met on the schematic
   * - int1_settling (int1_step)
     - at most 25 ns
     - no figure
     - no figure
     - no figure
     - no figure
     - not measured
   * - ota1_cm_phase_margin (ota1_loop)
     - at least 45 deg
     - 51.575
     - 51.838
     - 41.435
     - 59.484
     - missed on the schematic
   * - ota2_phase_margin (ota2_loop)
     - at least 55 deg
     - 81.217
     - 49.069
     - 70.007
     - 65.237
     - missed on the schematic
   * - ota2_cm_phase_margin (ota2_loop)
     - at least 45 deg
     - 57.086
     - 54.202
     - 48.321
     - 64.335
     - met on the schematic
   * - int1_own_gain (int1_gain)
     - -0.629875 to -0.620125
     - -0.62403
     - -0.61527
     - -0.6241
     - -0.62379
     - missed on the schematic
   * - ota1_open_loop_gain (ota1_loop)
     - at least 80 dB
     - 82.922
     - 56.46
     - 82.922
     - 80.597
     - missed on the schematic
   * - ota2_open_loop_gain (ota2_loop)
     - at least 80 dB
     - 82.92
     - 56.458
     - 82.92
     - 80.595
     - missed on the schematic
   * - ota1_cm_loop_ratio (ota1_loop)
     - at least 3
     - 0.59498
     - 0.84883
     - 0.56557
     - 1.6996
     - missed on the schematic
   * - ota2_cm_loop_ratio (ota2_loop)
     - at least 3
     - 0.37038
     - 0.53585
     - 0.35432
     - 1.0634
     - missed on the schematic
   * - tgate_on_resistance (tgate)
     - at most 300 ohm
     - 285.71
     - 122.48
     - 285.71
     - 87.11
     - met on the schematic
   * - comparator_decision (strongarm)
     - at most 5 ns
     - 1.3266
     - 1.1884
     - 1.3266
     - 0.97856
     - met on the schematic
   * - reference_settling (ladder)
     - at most 0.03 %
     - 0.00097166
     - 3.2389e-05
     - 6.4777e-05
     - 0.00093773
     - met on the schematic
   * - phase_nonoverlap (phases)
     - at least 1 ns
     - 1.759
     - 1.6074
     - 1.759
     - 1.232
     - met on the schematic
   * - phase_early_lead (phases)
     - at least 0.5 ns
     - 1.2432
     - 1.0389
     - 1.2432
     - 0.7758
     - met on the schematic
   * - strobe_after_phase2 (phases)
     - at least 0 ns
     - 0.4928
     - 0.3078
     - 0.4928
     - 0.2722
     - met on the schematic
   * - chopper_nonoverlap (phases)
     - at least 0.4 ns
     - 0.6916
     - 0.8066
     - 0.6916
     - 0.5691
     - met on the schematic
   * - chopper_in_gap (phases)
     - at least 0 ns
     - 0.1286
     - 0.1764
     - 0.1286
     - 0.1342
     - met on the schematic
   * - chop_between_halves (phases)
     - at least 0 ns
     - 0.1223
     - 0.244
     - 0.1223
     - 0.1836
     - met on the schematic
   * - phase_code_errors (phases)
     - at most 0
     - 0
     - 0
     - 0
     - 0
     - met on the schematic
   * - crossing_coefficient (coefficient)
     - 1.620125 to 1.629875
     - 1.6259
     - 1.6191
     - 1.5983
     - 1.6291
     - missed on the schematic

The switches, the comparator, the ladder and the phase generator hold every row at
every crossing. The largest switch on-resistance is 285.7 ohm at both slow crossings
(limit 300), the comparator decides within 1.33 ns, the reference error is at most
0.001% of V_R, and the phases keep at least 1.21 ns of non-overlap and 0.78 ns of early
lead at ff_passives_high. The bias block has no bench of its own. It sets every
amplifier current in the loop, integrator and coefficient benches, and those benches
run at every crossing.

The reworked amplifiers miss rows at three crossings, so the crossings stay on the
pending list until the next amplifier pass has been run there.

Amplifier gain collapses at ff_hot_low
   At ff, 1.71 V, 85 C both amplifiers read 56.5 dB of DC gain, against 80.6 dB at
   ff_passives_high. In the first run the operating point showed the first-stage output
   0.38 V under the supply, because the lvt second-stage drivers need little gate drive
   when fast and hot, which leaves the lvt PMOS cascode in triode. The reworked
   amplifier keeps the same output stage, so the same cause is expected. The low gain
   also costs the first integrator its settling (outside its band at the end of the
   27.4 ns window), the second amplifier's hold margin (49.1 deg), int1_own_gain
   (-0.6153) and the nominal coefficient (1.6191). The cascode gate must follow the
   first-stage output level.

Common-mode margin at ss_passives_low
   The first amplifier keeps 41.4 deg of common-mode margin at ss, 1.71 V, -40 C with
   low resistors and capacitors, against 45 deg. The common-mode division capacitor
   and the nulling resistor are both at their low end there.

Settling at ff_passives_high
   At ff, 1.89 V, -40 C with high resistors and capacitors the first integrator is
   still outside its band when the 27.4 ns window ends, where its hold-loop margin is
   59.3 deg. The larger unit capacitors raise
   the load and lower the feedback factor in phase 2.

Coefficient at the crossings
   The nominal coefficient reads 1.6259 at ss_cold and 1.6291 at ff_passives_high, the
   systematic error of the locked corners. It reads 1.6191 at ff_hot_low, where both
   amplifiers lose their gain, and 1.5983 at ss_passives_low, where the common-mode
   loop ratio is lowest (0.35 for the second amplifier).

Overload recovery
-----------------

The whole circuit must return to normal operation after an input overload without a
reset. benches/overload.sp drives it at ss_cold with a -6 dBFS tone at 6.4 MHz that
rises to +3 dBFS from clock 15 to clock 35 and then runs for 40 more clocks. The three
input sources switch on whole periods of the tone, so the input has no phase step.
``make overload`` runs it through ``signoff sim`` with benches/crossings.toml, and
``python3 -m lasso_notch.overload`` judges each clock after the burst.

.. list-table::
   :header-rows: 1

   * - A clock after the burst is normal when
     - Read at
   * - x1's common mode lies within 0.1 V of vdd/2
     - 0.1 ns before the strobe
   * - x1 lies inside the quantizer's range of 4 steps
     - 0.1 ns before the strobe
   * - the output code is within one level of an ideal quantizer's code for that x1
     - 40 ns after the strobe, after the register

A loop can also settle into a wrong state in which x1 and the code agree. The
measurement therefore also compares the tone in the code with the input tone over the
last 20 clocks (8 periods of the tone) and prints the difference as ``tone_error_db``.
The ideal loop of the tests reads within 0.5 dB over 20 clocks. It prints each clock,
then ``recovered = 1`` and ``recovery_clocks``, the clocks from the burst's end until
every later clock is normal. If any of the last eight clocks is not normal, or the tone
differs by more than 1.5 dB, it prints ``recovered = 0`` and exits with an error. It
fails on a missing or garbled file, on a run with fewer than 20 clocks after the burst,
and on an input that does not exceed full scale before the burst's end or still
exceeds it after.

A smoke run of the deck for five clocks at tt (schematic, 31 s of CPU) loaded and
simulated the whole circuit, and the measurement rejected its record as too short. A
first full run on the first cut's circuits recovered 6 clocks after the burst, but that
loop had not been in normal operation before the burst either.

The recorded run is ``make overload`` on the reworked amplifiers with clear from the
phase generator (build/overload, ss_cold, schematic, about 6 minutes on one core). It
prints ``recovered = 1``, ``recovery_clocks = 3`` and ``tone_error_db = 0.129``. Every
clock from clock 38, three clocks after the burst, is normal, and the code carries the
tone within 0.13 dB of the input over the last 20 clocks, so the loop returns without a
reset.

With the second integrator's chopper moved (see Systematic error of the resonator
coefficient) an earlier run in the same folder, since replaced, was normal from 6
clocks after the burst, but its code carried the tone 4.48 dB below the input in a
pattern that repeated every five clocks, so the measurement printed ``recovered = 0``.

Amplifier noise
---------------

ngspice has no periodic noise analysis and its devices are silent in transient, so the
amplifiers' noise in the switched circuit is an estimate. benches/ota_noise.sp holds
each amplifier in a continuous-time network that stands for its integrating phase: C_I
of 8 units from each output to its summing node, the input branch of 8 units from a
differential source, the other sampled units to vcm (35 in the first integrator, 10 in
the second), and the loads and bias of the loop benches' amplifier-alone copy. Its dc
aids are conductances of controlled sources, so they make no noise.

The bench runs .noise on the output and on the voltage across C_I, which the
integrator keeps when phase 2 ends. The sample is treated as white noise of variance
sigma^2 folded over 0 to fs/2, so the 160 kHz band holds sigma^2 / 50. With an error
added to each state equation, the output is
``V = z^-1 U + (z^-1 + z^-2) E1 - z^-2 E2 + NTF Q``, so the first integrator's error
reaches the input with a power gain of ``|1 + z^-1|^2 = 3/8`` at the notch and the
second's with 1. As a check, the bench also sums the density across C_I over 300 aliases
f0 + k fs and k fs - f0, which drops the white assumption.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt
     - ss_hot
   * - Feedback factor, first and second amplifier
     - 0.151, 0.287
     - 0.152, 0.290
   * - Output noise, 10 kHz to 10 GHz, first and second
     - 703 and 554 uV rms
     - 740 and 575 uV rms
   * - Input-referred density at 10 MHz, first and second
     - 48.0 and 25.4 nV/rtHz
     - 56.4 and 29.6 nV/rtHz
   * - first_noise_dbfs (alias sum)
     - -79.6 (-79.7)
     - -78.7 (-78.8)
   * - second_noise_dbfs (alias sum)
     - -78.9 (-79.0)
     - -78.2 (-78.2)
   * - amplifiers_noise_dbfs, against a budget of -80
     - -76.2
     - -75.4
   * - ktc_path_dbfs, one path of 8 units
     - -84.7
     - -84.1

The model takes the same estimate from its own deck (see Real-number model) and adds it
to each integrator's state as a white sample a clock.

The compensation resistors (res_high_po) make noise in .noise. They carry 2.8% of the
first amplifier's output noise power and 4.4% of the second's at tt, and the bench stops
if they carry none. The figures come from
``signoff sim signoff/lasso_notch.toml ota_noise --corner tt,ss_hot --out build/noise``.
A corner costs 3 to 5 s of CPU. The bench is listed in the sign-off, but the sign-off
runs only benches that a row reads, so it runs through ``signoff sim`` alone. The model's
block deck model_integrating runs the same network in every model run. The estimate leaves out the hold phase, in which each amplifier's output noise is
sampled onto the capacitors that read its output, and the switches' noise, which belongs
to kT/C.

Feedback factor read at 1 MHz
   The first reading of the first amplifier's feedback factor was 0.26 at 1 MHz against
   0.15 from its capacitors. The bench reads it from charge balance at the summing
   nodes, beta = v_sum / (v_out + v_in), whose denominator is small where the loop gain
   is high. The summing-node aid injects a current in proportion to the output, which is
   small against the current through C_I but not against that remainder at 1 MHz. The
   bench now reads at 10 MHz, where the aid carries 0.02% of the current through C_I and
   the factor reads 0.151, and the voltage across C_I matches (1 - beta) times the
   output noise within 0.1%.

Control-language results lost or not printed
   A vector made by ``let`` belongs to the plot that is current, so a figure computed
   after one .noise sweep was gone after the next one. The bench carries such figures in
   ``set`` variables and names the operating-point and ac plots (op1, ac1) where it
   reads them. ``print`` of a list with a complex difference, and of ``sum()``, which the
   control language does not have, printed nothing and did not stop the run. The bench
   uses ``let`` for every figure, ``mean()`` times ``length()`` for a sum, and echoes
   each one.

Real-number model
-----------------

The model in model/ is the loop of the architecture written as SystemVerilog with real
signals, one module a block. It runs one update a clock, from the state equations
x1[n+1] = (1 - a)x1[n] - x2[n] + a v[n] + u[n] and
x2[n+1] = -x2[n] + (3/8)x1[n] + (5/8)v[n] + u[n], with every signal in quantizer steps.
``benches/model_sndr.py`` simulates the blocks at the corner, passes their figures to the
model as plusargs, verilates and compiles the model, runs it over twelve input levels
from -20 to 0 dBFS with a tone at 6.41504 MHz, and measures each code stream with
``lasso_notch.spectrum.band_figures``. It prints ``peak_sndr_db``, the highest of the
sweep, and writes every parameter with its source to parameters.txt in its run folder.

.. list-table::
   :header-rows: 1

   * - Module
     - Carries
   * - integrator
     - finite-gain leak and charge transfer from A0 and the input capacitors over C_I,
       settling residual, output clip, and a noise input
   * - quantizer
     - seven thresholds at -3 to +3 steps, each with its own offset
   * - dac
     - seven element weights, each added with the sign of its thermometer bit
   * - noise_source
     - a seeded xorshift generator with a Box-Muller normal sample a clock
   * - lasso_notch_model
     - the loop top, with the chopped second integrator's self-gain of -1
   * - model_bench
     - plusargs, the input tone, the code file and the peak integrator outputs
   * - model_main.cpp
     - the C++ main, which toggles the clock until the bench finishes

The bench has no delays, so Verilator builds it without its timing runtime. Each run
takes 512 clocks to settle and then writes 16,384 codes, so the tone in bin 6569 is
coherent with the record.

Where the parameters come from
   The bench writes five short decks, each with the corner's header and cells.

   .. list-table::
      :header-rows: 1

      * - Parameter
        - Source
      * - int1_dc_gain, int2_dc_gain
        - model_amplifier: each amplifier of the loop benches' amplifier-alone copy,
          .ac from its own operating point, worst gain at 10 Hz over 0 and ±0.4 V a
          side
      * - int1_clip, int2_clip
        - model_integrating: each amplifier in its integrating-phase network, the
          differential output at which its incremental gain falls to a tenth of its
          gain near zero (see Output range)
      * - int1_residual, int2_residual
        - estimate from model_amplifier: a single-pole loop with the amplifier's
          unity-gain frequency at the middle swing and the phase-2 feedback factors
          0.15 and 0.28, after 17 ns of linear settling (see Settling residual)
      * - int1_amplifier_sigma, int2_amplifier_sigma
        - estimate from model_integrating: .noise of the voltage across C_I, 10 kHz to
          10 GHz, taken as a white sample each clock
      * - capacitor weights, load ratios, DAC element weights
        - model_capacitors: every MIM unit of int1 (from the netlist) and int2 (from
          spice/int2.spice) on its own source at 1 MHz, with the nominal reference
          ratios 3.25 and 2.5 steps
      * - int1_ktc_sigma, int2_ktc_sigma
        - kT/C estimate from the same capacitances, 4kT times the sum of the input
          capacitors over C_I squared, at the corner's temperature
      * - comparator_offset0 to 6
        - model_comparators: seven comparators on the ladder, each fed through 300 ohm
          and 0.6 pF, with each threshold found by a search to 0.6 mV

   Each integrator adds one Gaussian draw a clock to its state, with the kT/C and the
   amplifier sigma summed in power. Both noise figures are estimates, because ngspice
   has no periodic noise analysis. The amplifier's figure leaves out the hold phase, as
   benches/ota_noise.sp does. The comparators do not share one input here, so the kick
   of the other six comparators on x1 is not in the offsets.

Comparator search
   The comparator deck starts each comparator on a bracket of ±40 mV around its nominal
   threshold and halves the bracket seven times, so it ends on 0.625 mV, and the bench
   takes the middle. Each halving is one transient from the operating point, with the
   input held at the middle of the bracket. The strobe has the phase generator's timing,
   62.5 ns a clock and low for 28 ns, and it rises at 0.5 ns and again at 63 ns. The
   first strobe leaves the comparator in the state that the modulator leaves it in, and
   the bench reads the second strobe's decision 30 ns after it rises, before phase 2
   would take the code.

   The bench stops if a comparator has not decided by then, or if a bracket ends at
   either end of its range. The bracket starts half a final bracket above the threshold,
   so no strobe falls exactly on a nominal threshold. The time step is at most 1 ns.
   With 0.1 ns and nine halvings the offsets moved by at most 0.3 mV (scratch run at
   ss_hot, sample 1), which is within the final bracket.

Results
   The schematic gives these figures, one run of the command below at each corner, two
   runs at a time on a machine shared with other work (run build/final_sndr). The figures
   before the comparator search come from the same bench at the commit before it and
   the single-file build, run on the same day (build/before_sndr).

   .. list-table::
      :header-rows: 1

      * - Corner
        - A0 of both amplifiers
        - SNDR at -6 dBFS
        - Peak SNDR
        - Peak SNDR before
        - CPU time of the run
        - CPU time before
      * - tt
        - 78.3 dB
        - 62.1 dB
        - 69.7 dB
        - 67.7 dB
        - 13.5 s
        - 26.5 s
      * - ss_cold
        - 82.9 dB
        - 62.4 dB
        - 68.7 dB
        - 68.1 dB
        - 16.0 s
        - 25.6 s
      * - ss_hot
        - 76.4 dB
        - 62.2 dB
        - 68.0 dB
        - 67.5 dB
        - 14.9 s
        - 26.7 s
      * - ff_cold
        - 80.6 dB
        - 62.9 dB
        - 67.6 dB
        - 67.9 dB
        - 14.5 s
        - 26.3 s

   You can repeat a run with
   ``signoff sim signoff/lasso_notch.toml model_sndr --corner tt --out build/model_sim``.
   Of the 13.5 s at tt, the C++ compile takes 6.0 s, Verilator itself 0.2 s, the
   comparator deck 3.8 s, the amplifier deck 2.2 s and the capacitor deck 0.4 s. The
   twelve model runs take 0.6 s together, 3.0 us a clock, against 2.2 s and 10.7 us a
   clock with Verilator's timing runtime.

   Only the offsets changed the figures. The amplifier and capacitor parameters are the
   same as before, and the new build gives the same codes as the old one from the same
   plusargs. The tt run's parameters with the old offsets put back give 67.72 dB peak
   and 62.99 dB at -6 dBFS, the figures from before. The peak is the highest of twelve
   points, and each point moves by a decibel or more when the offsets move by less than
   a millivolt. Six runs of the tt parameters with each offset moved at random within
   its 0.6 mV bracket read a peak of 67.6 to 68.5 dB and 61.7 to 63.1 dB at -6 dBFS.
   The tt peak of 69.7 dB is therefore a high draw, and about 68 dB is the figure to
   expect at tt.

Output range
   benches/model_integrating.spice holds each amplifier in the integrating-phase
   network of benches/ota_noise.sp (shared as benches/ota_integrating.spice) and drives
   its input with a triangle from 0 to -2.4 V, up to +2.4 V and back, turning every
   19 us. The bench reads the output against the amplifier's differential input on a
   20 mV grid, averages the rising and the falling pass, and takes the incremental gain
   over two grid steps. The range of each sign ends where that gain first falls below
   a tenth of its median between 0.1 and 0.3 V, interpolated in log gain, and the model
   clips at the smaller of the two. A tenth was chosen because beyond it the gain is
   gone within about 0.15 V, so the point marks the end of the output stage's
   saturation closely. At tt both amplifiers reach 1.49 to 1.50 V, within 15 mV of a dc
   sweep of the amplifier-alone copy outside the sign-off's compatibility mode (1.48 V).

Settling residual
   A step deck (benches/model_step.spice) read each integrator's residual when phase 2e
   would open. It started both integrators in clear inside phase 1, dumped a step of 4
   steps into each with every DAC element switching, and read the voltage across C_I.
   On the schematic it read 2.8e-4 and 1.4e-4 at tt, mostly a slow common-mode tail of
   about 15 ns, and cost 2.6 to 5.2 s a run. With the drawn first integrator in the
   models configuration, 7 of the 20 model_sfdr samples at ss_cold stopped because
   the deck had no operating point (run build/int_sfdr_ss_cold). Dynamic gmin, true
   gmin and source stepping all failed, as in the note "Extracted first integrator
   without an operating point". An rshunt of 1e10 or 1e12 ohm did not help, and the
   transient search with a supply ramp of 100 or 200 ns reached a state in which the
   steps read 0.08 and 0.80 V against 0.77 V (scratch runs build/stepop). The deck was
   therefore taken out, and the residual is again the single-pole estimate. The
   estimate reads 2.2e-5 and 1.1e-8 at tt, far below what the deck read, so the model
   leaves out most of the settling error.

Results with the clip, residual and amplifier noise from block decks
   The runs were made with
   ``signoff sim signoff/lasso_notch.toml model_sndr --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/blocks_sndr``
   on the schematic, two at a time on a shared machine. The figures before come from
   the same command at the commit before the block decks (build/base_sndr, and
   build/base_sndr_tt for the CPU time at tt alone).

   .. list-table::
      :header-rows: 1

      * - Corner
        - int1 range, int2 range
        - int1 residual, int2 residual
        - Amplifier sigma, int1 and int2
        - Peak SNDR, before
        - SNDR at -6 dBFS, before
        - CPU time, before
      * - tt
        - 1.497, 1.486 V
        - 2.8e-4, 1.4e-4
        - 0.0030, 0.0020 steps
        - 67.2 dB, 69.7 dB
        - 61.6 dB, 62.1 dB
        - 18.8 s, 12.3 s
      * - ss_cold
        - 1.388, 1.382 V
        - 5.3e-4, 1.7e-4
        - 0.0027, 0.0017 steps
        - 67.3 dB, 68.7 dB
        - 62.3 dB, 62.4 dB
        - 21.6 s, 13.8 s
      * - ss_hot
        - 1.362, 1.359 V
        - 1.2e-3, 3.7e-4
        - 0.0033, 0.0021 steps
        - 66.6 dB, 68.0 dB
        - 60.6 dB, 62.2 dB
        - 17.2 s, 14.0 s
      * - ff_cold
        - 1.612, 1.598 V
        - 1.3e-4, 8.1e-5
        - 0.0026, 0.0018 steps
        - 67.6 dB, 67.6 dB
        - 61.8 dB, 62.9 dB
        - 18.0 s, 14.8 s

   Before, the model clipped at 1.2 V, its residuals were single-pole estimates of
   2.2e-5 and 1.1e-8 at tt, and its noise was kT/C alone (0.0024 and 0.0015 steps at
   tt). The amplifiers' noise raises each integrator's noise sigma by a factor of 1.6
   to 1.8, which takes 0.5 to 2.5 dB from the peak. The wider clip changes nothing
   below full scale, because x1 peaks at 4.8 steps at 0 dBFS.

   These runs still had the step deck. The new decks cost 1.7 to 2.5 s
   (model_integrating) and 2.6 to 5.2 s (model_step) a run, and the amplifier deck is
   unchanged at 1.8 to 2.2 s. A run now takes 17.2 to
   21.6 s, about 5 s more than before, so the 84 model runs grow by about 7 CPU-minutes.

   At ss_hot the 20 model_sfdr samples read an SFDR of 69.93 to 74.85 dBc (worst seed
   19) against 68.72 to 75.35 dBc before, from
   ``signoff sim signoff/lasso_notch.toml model_sfdr --corner ss_hot -j 2`` into
   build/blocks_sfdr_ss_hot and, on a copy of the commit before, build/base_sfdr_ss_hot.
   Their mean CPU time rose from 13.2 to 20.0 s a run, of which the step deck took 4.2 s
   and the integrating deck 2.5 s, and the longest took 24.3 s. On a loaded machine the
   84 model runs therefore grow by 7 to 9.5 CPU-minutes.

Output range from a dc sweep
   The first range deck swept the servo of the amplifier-alone copy with .dc from 0 to
   ±2 V. Under the HSPICE compatibility mode that sign-off's start-up file sets
   (ngbehavior=hsa), every point of the sweep missed convergence from the point before
   and fell back on gmin stepping, even at 1 mV steps, so the four sweeps took 85 to
   96 s. The same deck without the mode took 0.8 s. Options (itl2, gmin, sparse, noopiter)
   and resetting the mode in the control block did not help. The range now comes from
   the transient above.

Output range from one pass of a fast triangle
   A triangle turning every 1.9 us read the gain at 0.8 V 20% low on the rising pass
   and 60% high on the falling one. The ramp was faster than the amplifier's dominant
   pole, so the input error was mostly the slope term. A ten times slower triangle and
   the average of both passes brought the gain within 5 to 15% of the dc sweep and the
   range within 15 mV, in 1.7 to 2.5 s. A time step of 200 ns in place of 100 ns moved
   one range by 40 mV.

Agreement with the transistors
   modulator_tt runs the model after its transistor run, with parameters from the same
   block decks at tt, on the same -6 dBFS tone at 6.4 MHz for the same 160 clocks, and
   reads the tone from the last 150 codes of each. In the clean CI run the model read
   -5.9917 dBFS against the transistors' -6.0094 dBFS, an agreement of 0.018 dB (limit
   0.3 dB). In the same run the model's 160 clocks took 5 ms of CPU, about 30 us a
   clock, against 940 s for the transistors, 5.9 s a clock.
   The model's block decks and its build took about 26 s more. The bench prints both
   times as cpu_s and model_cpu_s. That run read the offsets on the 4 mV staircase.
   With the search, one run of modulator_tt at tt (build/final_modulator_tt) read the
   same -5.9917 and -6.0094 dBFS, an agreement of 0.0177 dB, in 909 s of CPU.

SFDR over mismatch samples
   ``benches/model_sfdr.py`` takes its parameters through model_sndr's
   ``model_parameters``, so it runs the same amplifier, capacitor and comparator decks
   for each corner and mismatch sample. It then runs the model once at -6 dBFS with the
   tone in bin 6569 and prints ``sfdr_dbc`` from ``band_figures``. It also prints the SNDR
   of the same run, the largest deviation of each DAC's seven element weights from their
   mean, the largest comparator offset and ``cpu_s``, and it writes parameters.txt as
   model_sndr does. It skips the level sweep. The model's noise takes the sample's seed.

   The header of a sampled run sets the PDK's mismatch switch and the seed, so every MIM
   unit and every comparator draws its own mismatch. From seed to seed the DAC element
   weights change in the fourth digit and the comparator offsets by up to 16 mV, so each
   sample runs the model on its own DAC and flash.

   The sfdr row runs 20 samples at each of the four corners. All 80 runs were made with
   ``signoff sim signoff/lasso_notch.toml model_sfdr --corner tt,ss_cold,ss_hot,ff_cold -j 2 --out build/final_sfdr``
   on the schematic, two at a time on a machine shared with other work. The first
   column of SFDR is the first run of all 80 samples, with the offsets read to 4 mV
   (build/sfdr_all).

   .. list-table::
      :header-rows: 1

      * - Corner
        - SFDR at -6 dBFS, 20 seeds, offsets to 4 mV
        - SFDR at -6 dBFS, 20 seeds, offsets to 0.6 mV
      * - tt
        - 69.78 to 74.58 dBc
        - 69.54 to 75.65 dBc
      * - ss_cold
        - 70.72 to 75.45 dBc
        - 70.17 to 75.92 dBc
      * - ss_hot
        - 69.92 to 74.64 dBc
        - 68.72 to 75.35 dBc
      * - ff_cold
        - 69.85 to 75.71 dBc
        - 70.97 to 75.35 dBc

   Every run meets the 60 dBc limit and the 66 dBc stretch goal. The worst seed is now
   ss_hot sample 2 at 68.72 dBc. The 80 runs took 19.1 CPU-minutes against 36.5, and the
   longest took 17.3 s against 32.3 s. On average a run spent 5.9 s in the C++ compile,
   4.8 s in the comparator deck, 2.7 s in the amplifier deck, 0.4 s in the capacitor
   deck, 0.1 s in Verilator itself and 0.05 s in the model run.

   The offsets moved by 1.3 mV rms from the first run, and by 3.3 mV at most, which is
   more than the old reading's ±2 mV. The two decks also differ in the strobe's width
   and in the input that steps between the staircase's strobes, and these runs do not
   separate the causes. The SFDR of a seed
   moved by -5.0 to +5.1 dB, 0.2 dB on average with a spread of 1.9 dB. A seed's SFDR
   is that sensitive on its own: moving one offset of ss_hot sample 1 by 0.5 to 2 mV
   outside the bench moved its SFDR by -0.4 to +3.3 dB. The worst of 20 seeds at a
   corner can therefore move by a decibel or two whenever the offsets move by less than
   a millivolt. At ss_hot a run that read each decision 5 ns after its strobe, on a
   bracket 0.3 mV lower (build/trim_search_ss_hot), read 70.41 to 75.64 dBc.

   In six of the first run's samples at tt and ss_cold the largest band bin beside the tone lies within
   30 bins of the band's lower end (the band is bins 6488 to 6651), where the shaped
   noise is highest. The tone's fourth and sixth harmonics alias to bins 6492 and 6646,
   so a DAC or flash nonlinearity would also show there. The model built for ss_cold
   seed 3 was run again outside the bench with nominal DAC weights (13/16 and 5/16 of a
   level an element) and zero offsets. It read 71.9 to 72.0 dBc over noise seeds 3 to 6,
   against 71.5 to 73.6 dBc with the sample's own parameters, so at these seeds the noise
   at the band edges sets the SFDR and the mismatch does not.

Planted fault in the second integrator
   ``tests/faults/int2_x1_two_units.patch`` deletes the third unit of INT2's x1 branch on
   each side of spice/int2.spice. The capacitor deck reads INT2's units from that file
   (INT1's come from the netlist that signoff supplies), so the model's int2_x1_weight
   reads 0.25 and int2_load_ratio 2.125 in place of 0.375 and 2.25. By the loop
   equations the zeros of the noise transfer function move inside the unit circle, to a
   radius of about 0.94. Its [[fault]] entry names ``spec:peak_sndr``.

   On a copy of the project made with ``git archive`` and patched, model_sndr read a peak
   SNDR of 53.51 dB at tt and 52.92 dB at ss_hot, against 67.72 dB for the clean run at
   tt, so the row misses its 56 dB limit. With the comparator search a patched copy read
   53.08, 52.69, 53.11 and 52.84 dB at tt, ss_cold, ss_hot and ff_cold
   (build/fault_int2_sndr). signoff reruns the row at every corner for the fault, which
   costs four model_sndr runs, 12.3 to 13.8 s each, about 1 CPU-minute.
   With the range, residual and amplifier noise from block decks, a patched copy made
   with ``git archive`` read 53.25 dB at tt in 16.7 s (build/fault_int2_blocks_tt), so
   the fault still fails the row.

Seed missing at the nominal corner
   The first run stopped on an empty SIGNOFF_SEED, which a run without mismatch leaves
   unset. The noise now takes seed 1 there and the sample's seed otherwise.

Comparator deck over its share of the CPU time
   With 32 strobes of 2 mV and a 0.05 ns step limit the comparator deck took 15 s and
   the whole run 31 s, over the 30 s that each model run may take. A staircase of
   sixteen strobes of 4 mV, 15 ns apart, took 7.8 s, and 7.3 to 14.9 s on a shared
   machine. The 0.05 ns print step held every step of the 240 ns transient to 0.05 ns.
   The search by halving (Comparator search above) strobes fourteen times in seven
   short transients with steps of up to 1 ns. It takes 3.4 to 6.6 s and reads the
   offsets six times finer.

Verilator compile time
   Verilator's default build took 11.5 s of CPU, nearly all of it the C++ compile of its
   runtime. Built with -O0 it took 7.5 s, and 9 to 12.5 s on a shared machine, in four
   compiler runs, one for each runtime file (verilated, verilated_threads and
   verilated_timing) and one for the model. The bench now drives the clock from
   model/model_main.cpp, so Verilator builds without --timing and its timing runtime and
   coroutine headers are gone. The bench writes model_all.cpp, which includes each file
   that Verilator's class list names together with model_main.cpp, and compiles it with
   one c++ call at -O0. The runtime's headers are then parsed once. This takes 4.5 to
   7.4 s on a shared machine, and the model runs 3 us a clock against 11 us. From the
   same plusargs the new build writes the same codes as the old one (ss_cold sample 1).

Ties on the comparator staircase
   The first staircase placed one level exactly on each threshold, so the middle
   comparator decided on zero overdrive. The levels were then set half a step off each
   threshold, and the offset was read between the last low and the first high level.
   The first search started its bracket on the threshold, so its first strobe fell
   exactly on it. At ss_cold without mismatch the middle comparator, whose references are
   both vcm, saw zero input there and had not decided when it was read. The bracket now
   starts half a final bracket above the threshold.

Comparator undecided 5 ns after its strobe
   The first search read each decision 5 ns after the strobe. At ss_cold without
   mismatch the top comparator's fifth strobe fell within a fraction of a millivolt of
   its threshold, and its latch nodes were still at 0.72 and 0.56 V when it was read.
   The bench now reads 30 ns after the strobe, before phase 2 would take the code, which
   cost 0.3 to 0.6 s a run more than reading at 10 ns in scratch runs at ss_hot.

Offsets from the first strobe after the operating point
   A search that strobes once, straight from the operating point, read offsets up to
   1.2 mV away from one whose strobe follows another one clock earlier (ss_hot, sample
   1). A third strobe moved no offset by more than 0.25 mV, and neither did a first
   strobe at +30 mV or at -30 mV. One reset does not return the comparator to its
   operating point after a decision, so the first strobe after the operating point is
   not the comparator that the modulator runs. A strobe 15 ns earlier, as on the old
   staircase, gave the same offsets as one a clock earlier within 0.25 mV. Each halving
   therefore strobes twice, one clock apart, with the phase generator's timing.

Amplifier deck with two operating points
   The amplifier deck ran .op and then .ac, and .ac solves its own operating point
   again. With .ac alone the deck takes about 1 s less and prints the same gains and
   unity-gain frequencies.

Runs near their CPU budget on a shared machine
   The first model_sfdr runs were made two at a time while another CI run shared the
   machine. Their comparator deck and Verilator build took 11.7 to 13.0 s and 10.8 to
   12.1 s at tt, against 7.8 and 7.6 s in the first model_sndr run at tt, which left the
   slowest model_sfdr run 0.2 s inside its 30 s budget. model_sndr itself took 27.2 s at
   tt in the same session, and 31.9 s at ss_hot on the patched copy, which is over its
   budget. The Verilator build is compiled again in every run, because benches share no
   results. With the search, the single compile and the single operating point above,
   model_sfdr takes 11.8 to 17.3 s a run and model_sndr 13.5 to 16.0 s, two at a time on
   a shared machine (build/final_sfdr and build/final_sndr).
