Design notes
============

These notes keep each design failure met while the first cut was built, with its cause
and its fix. Figures come from schematic simulations unless a note says otherwise.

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
   integrating capacitors then hold a different common-mode voltage from the sampling
   capacitors, and the voltage coefficient of the MIM capacitors turns the difference
   into a ratio error of about 0.4% for each 50 mV. The first cut's +0.10% at tt has the
   same cause, since switch injection holds about 0.15 V of common mode across the
   integrating capacitors. With vsum at vcm the latch below returns at ss_cold, so the
   benches keep tp2 and the coefficient carries this offset until the latch is solved
   another way.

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
   moved 0.05 ns after phase 1 started at ss_cold. It is now clocked by the fall of p2,
   which puts it 0.39 ns (ff_cold) to 0.61 ns (ss_cold) inside the gap.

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

Simulation
----------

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
   its limit cycle at ss_cold. The coefficient and step benches now set elements 0 to 2,
   clear 3 to 5 and hold only element 6 with both lines low for four clocks, so the DAC
   adds no differential charge while the common mode settles, and then hold their code. The first sample then
   reads 0.486 V against the ideal 0.4875 V.

Notch fit through the start-up
   Fitted from clock 4 of the 48-clock run, the notch read 6.08 MHz, because the reset
   and the common-mode start-up break the loop equation. From clock 8 on it reads
   6.42 MHz.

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

Pass 6 is the design now. It meets every locked margin at every corner: the first
amplifier's differential margin is 57.6 deg at its worst corner, ff_cold, and its
common-mode margin 49.0 deg; the second amplifier's are 56.1 and 55.7 deg, both at
ff_cold. The first integrator settles in 22.5 ns at ss_cold and 24.1 ns at ss_hot,
inside 25 ns but short of the 22 ns aim at ss_hot, where the ladder takes about 2 ns.
The gain over +-0.4 V a side is 76.4 dB at ss_hot and 78.3 dB at tt, short of 80 dB. The
common-mode loop ratio from vcm + 0.05 V up, where the summing nodes stay after release,
is 2.9 to 9.1 for the first amplifier and 1.8 to 5.7 for the second, and it falls to 0.4
to 1.6 at the levels that the first clocks of clear reach. The resonator still falls
into the common-mode cycle for some seeds at ss_cold, and with the top plates at tp2 its
coefficient carries the capacitor voltage-coefficient offset, so resonator_coefficient
stays open.

Bench CPU time
--------------

One ngspice thread a run, measured on this machine while other runs shared its eight
cores, so the figures are upper bounds.

.. list-table::
   :header-rows: 1

   * - Bench
     - Clocks
     - CPU a run
   * - coefficient
     - 15 (3 in clear)
     - COEFCPU
   * - int1_step
     - 11.5 (3 in clear)
     - 57 to 62 s
   * - ota1_loop, ota2_loop
     - AC, one operating point and two probe runs
     - 42 to 76 s
   * - modulator
     - 50 (2 in reset)
     - about 9 min
   * - modulator_tt
     - 162 (2 in reset)
     - 1,160 s (7.2 s a clock)
   * - startup
     - 40
     - about 7 min
   * - phases
     - 16
     - 50 to 87 s
   * - strongarm, ladder, tgate
     - short transients and DC
     - 2 to 20 s
   * - logic_reset
     - Icarus
     - under 1 s

The whole circuit costs about 7 s of CPU a clock at tt with KLU, 1.3 times less than
with ngspice's default solver and with identical results to 0.1 mV.
