Design review
=============

The plan was reviewed before any circuit was drawn. Reviewers who had no part in it
worked concrete cases through the plan's own equations and numbers, and each fault they
could show was fixed in the plan. A second reading of the plan added case 11. The table
keeps each failing case, its severity, the fix, and the test or run that now covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Seven 1 Cu DAC elements on the 3.25-step references give INT2 a DAC weight of
       13/16, so the STF at f0 is -0.63 dB and a -6 dBFS tone reads about -6.7 dBFS.
     - blocking
     - INT2's DAC switches between the ladder taps 10 segments either side of vcm
       (2.5 steps), which gives exactly 5/8.
     - ``tone_typical`` row (``modulator_tt`` bench); the test of the ideal modulator,
       whose tone reads -6 dBFS.
   * - 2
     - Stability was planned only for phase 2. In phase 1 the first OTA holds through
       C_I alone (feedback factor about 0.77) into about 1.15 pF, where an amplifier
       sized for phase 2 keeps only 20 to 35 degrees.
     - blocking
     - Both OTAs are sized for the phase-1 hold loop. The loop benches break the loop in
       both phase networks and report the worse margin, for the common-mode loop too.
     - ``ota1_loop`` and ``ota2_loop`` benches, rows ``ota1_phase_margin``,
       ``ota1_cm_phase_margin``, ``ota2_phase_margin``, ``ota2_cm_phase_margin``.
   * - 3
     - The coefficient fit had no forcing term. With the DAC held at a level, which is
       never zero, the fit returned a coefficient 24 to 43% low, and a 2 mV offset
       moved it by up to 1%.
     - blocking
     - The fit solves x1[n+1] + a·x1[n] + d·x1[n-1] = c0 + c1·(-1)^n.
     - Unit test of the fit on an ideal resonator with a held code and an offset;
       ``resonator_coefficient`` row.
   * - 4
     - The strobe fell inside phase 1, where the sampling capacitors pull x1 down by up
       to 0.28 V a side for the first nanosecond, so the flash coded 6 for 7.
     - serious
     - The comparators are strobed on the falling edge of phase 2, on the settled x1.
     - ``modulator_tt`` prints ``strobe_shift_mv``, x1 at the strobe against x1 at the
       end of phase 2.
   * - 5
     - Regular-threshold transmission gates have a dead zone at vcm at ss, -40 C,
       1.71 V, which leaves 1.6% of the 13 Cu dump unsettled.
     - serious
     - Mid-rail switches use nfet_01v8_lvt and pfet_01v8_lvt, sized for the 13 Cu dump
       at ss_cold.
     - ``tgate`` bench (on-resistance from 0.4 to 1.3 V at every corner);
       ``resonator_coefficient`` at ss_cold.
   * - 6
     - The settling budget assumed one pole and an ideal reference. A two-pole loop at
       55 degrees needs 27.6 ns to reach 0.1%, and 20 to 66 pF of reference
       decoupling leaves up to 0.64% of V_R unsettled at 25 ns.
     - serious
     - The phase-2 margin target is 65 degrees. The ladder carries 0.5 mA with at most
       10 pF on each reference, and the step bench includes the ladder.
     - ``int1_step`` bench, row ``int1_settling``; ``ladder`` bench.
   * - 7
     - At 70 dB of OTA gain the trace error alone is -0.15%, and with settling and the
       worst of 20 mismatch seeds the total reaches -0.27% of the 0.3% limit.
     - serious
     - A0 of at least 80 dB over ±0.4 V a side at every corner, and a coefficient
       budget of 0.05% for gain, 0.04% for settling and 0.12% for mismatch.
     - ``ota1_loop`` and ``ota2_loop`` print ``a0_db``; ``resonator_coefficient`` row.
   * - 8
     - The planned runs did not fit the CI time. A 1,000-transistor modulator costs
       about 14 s a clock, so the 160-clock run alone takes 37 minutes.
     - serious
     - The coefficient bench runs 16 clocks of the two integrators from bench phase
       sources, the notch bench 48 clocks, and ``modulator_tt`` is profiled and
       started first.
     - CPU time of each bench in ``doc/design_notes.rst``; CI wall time in the README.
   * - 9
     - The extracted rows sat in a configuration of kind models, with only one row
       planned in the analog configuration.
     - serious
     - Once drawn, INT1's cell gets its layout key in the models configuration, so
       every INT1 row runs on the extracted netlist, and an analog configuration adds
       DRC, LVS and one row.
     - ``signoff/int1.toml`` checks the drawn INT1 with DRC and LVS and runs the
       ``int1_own_gain`` row on its extracted netlist. The models configuration lists
       INT1 with its layout and the same merged extraction, so every bench that holds
       INT1 simulates the drawn block.
   * - 10
     - Chopping inverts every input of INT2. Wired with the equation's signs, the loop
       has eigenvalues -0.17 and -1.45 and no notch.
     - minor
     - INT2's unchopped input network carries the opposite signs.
     - ``notch_all_corners`` row (``modulator`` bench); ``coefficient`` bench, whose
       fit needs the notch-forming loop.
   * - 11
     - Drawn as planned, INT1 joins the OTA outputs to C_I, the 13 Cu switches and the
       common-mode feedback inside the cell, so the loop bench on the extracted cell
       could not open the loop and would fall back on the schematic OTA, missing the
       wiring's cost in phase margin.
     - serious
     - INT1 and INT2 bring out the amplifier outputs and the feedback side as separate
       ports, which the top level joins. The common-mode feedback senses the feedback
       side, so one probe there opens both loops.
     - ``ota1_loop`` and ``ota2_loop`` insert their probe between the ports of the
       integrator cells.

Review of the first transistor cut
----------------------------------

The first whole-circuit cut was reviewed from its netlists, benches, pending list and the
waveforms of a failing coefficient run at ss_cold. A second reading of the start-up and
CI-time amendment to the plan added the rows A1 to A5.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - L1
     - Coefficient bench at ss_cold, seed 2. The operating point left OTA1's CMFB
       control node at 0 V and x1 at 1.68 V a side. In every phase 1 x1's common mode
       then fell to 0 V, the summing nodes to 0.29 V and the tail to 0 V. 14 of 20
       seeds at ss_cold and 11 at ss_hot latched this way.
     - blocking
     - The phase generator has a clear output that empties both integrators through
       T-switches across C_I. The amplifiers were reworked so that their common-mode
       loop stays negative and their control node has a defined operating point. The
       benches start their phases inside phase 1, so every switched capacitor has a dc
       path in the operating point. The second amplifier still cycles from its
       operating point for 3 of 80 seeds.
     - ``resonator_coefficient`` over 20 seeds at every corner (``coefficient`` bench,
       which starts from clear); ``startup`` row.
   * - L2
     - OTA1's DC gain was 68.4 to 71.2 dB, which spends about 0.16% of the 0.3%
       coefficient limit on finite gain.
     - serious
     - A0 of at least 80 dB at every corner over ±0.4 V a side.
     - ``a0_db`` of ``ota1_loop`` and ``ota2_loop``, rows ``ota1_open_loop_gain`` and
       ``ota2_open_loop_gain``.
   * - L3
     - INT1 settled in 26.8 ns at ss_cold against the 25 ns limit.
     - serious
     - More current in OTA1, within the 10 mW limit. The schematic then settled in 22.6
       and 24.1 ns at ss_cold and ss_hot, but the drawn block, whose wiring loads the
       first amplifier, still reaches its band near 28 ns at both, so the row stands on
       the pending list. One layout pass that lightened the feedback sides and summing
       nodes gained about 1 ns.
     - ``int1_settling`` row (``int1_step`` bench), run on the extracted INT1.
   * - L4
     - The coefficient centred at +0.10% at tt and read up to +0.41% at ff_cold.
     - serious
     - The first cause was the second integrator's top-plate chopper, which conducted
       on both halves while chop moved. Its halves now have non-overlapping lines from
       the phase generator. The second cause was the second amplifier's common-mode
       sense switch, whose channel charge kicked the outputs apart by a part of x2 just
       before the chopper's leaving half opened, for a self-gain of -1.0056. Dummies on
       the complement lines take most of that charge back (design notes "Second
       integrator gained through its common-mode sense" and "Dummies on the sense
       switches").
     - ``resonator_coefficient`` row; ``chopper_nonoverlap`` and the other chopper rows
       of the ``phases`` bench; the note on the systematic error in
       ``doc/design_notes.rst``.
   * - L5
     - The loop benches replace the switched-capacitor CMFB with a 10 Mohm path and
       showed 57 to 64 degrees of common-mode margin where the transient latched.
     - serious
     - The benches and the README say that their margins are small-signal only.
       Common-mode behaviour is judged by transients.
     - ``coefficient`` and ``startup`` transients; the comment in the loop benches.
   * - L6
     - In the whole circuit the outer comparators decided 30 to 50 mV further out than
       on the flash bench.
     - minor
     - The model takes its comparator offsets from a bench with INT1's real output
       impedance.
     - model_sndr takes the offsets from a staircase deck of the flash on the real
       ladder, each comparator driven on its own input through 300 ohm and 0.6 pF in place
       of INT1's output. The other comparators' kick on a shared x1 is not in it yet, so
       the item stays on the pending list.
   * - L7
     - p1_b, p2_b, p1e_b and p2e_b each had two drivers, which the stock flow's timer
       rejects.
     - serious for the flow
     - One driving cell on every net. Each complement line is split into one line for
       each integrator with one clkinv_16, and the true late lines are driven by
       bufbuf_16 so that the gap chains and the blank start after the heavier
       complement (design note "One complement line for each integrator"). Synthesis
       now fails on a multiply driven net.
     - The phases bench met every row at tt, ss_cold, ss_hot and ff_cold (runs
       build/flow_l7b_CORNER, schematic), with 0.027 ns of chopper_in_gap at ff_cold
       the smallest margin. The logic_flow bench routed the generator with 0
       violations, 17.620 ns of setup and 0.377 ns of hold slack (run
       build/flow_logic_flow).
   * - L8
     - CI took about 45 minutes and grew, because the twelve-unit fault reran 80
       coefficient runs.
     - serious
     - The fault is aimed at the short ``int1_gain`` row. The coefficient bench starts
       from clear and fits 12 clocks.
     - CI's printed CPU total and the wall time in the README.
   * - L9
     - The step bench took its final value at the end of its 27 ns window, so a slow
       tail read short.
     - minor
     - The final value is taken from a settled point.
     - ``int1_settling`` row.
   * - A1
     - A clear that ties the outputs to vcm and presets the CMFB control leaves both
       loops open, and C_I leaves clear with about 0.75 V of common-mode charge.
     - blocking
     - Clear shorts C_I through a T-switch, so each OTA is a unity-gain buffer and its
       common-mode loop stays closed.
     - ``clear_cm_mv`` printed by ``coefficient`` and ``startup``;
       ``resonator_coefficient`` over 20 seeds.
   * - A2
     - At 10% tail-current loss the positive path through the tail and C_I (about
       0.55 mS) nearly equals the CMFB's 0.6 mS, and nothing recovered a latch after
       reset.
     - serious
     - The CMFB's transconductance is at least three times the positive path over the
       summing-node range the benches show. An overload-recovery run at ss_cold is a
       make target.
     - ``cm_loop_ratio`` of the loop benches; ``make overload``, recorded in
       ``doc/design_notes.rst``.
   * - A3
     - The twelve-unit fault edited the schematic only, while INT1's rows run on the
       layout.
     - serious
     - The fault changes the count in the layout script and the schematic alike.
     - The ``[[fault]]`` entry, caught by ``int1_own_gain``.
   * - A4
     - With x2 and the DAC held, int1_gain's fit matrix has rank 2 of 3.
     - minor
     - x2 steps once during the run.
     - ``int1_gain`` bench; the test of the fit, which refuses a record with x2 held.
   * - A5
     - The first cut's runs added up to 223 to 260 CPU-minutes before extraction, more
       than 120 minutes on two cores.
     - serious
     - CI is budgeted at 200 CPU-minutes and prints its total.
     - ``.ci/run``'s last line.
