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
     - Not built yet. The layout of INT1 is on the pending list.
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
