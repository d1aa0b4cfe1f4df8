# lasso-notch

lasso-notch is a second-order band-pass switched-capacitor sigma-delta modulator for
SKY130. It digitizes the 6.415 MHz IF of a body-area-network radio directly, with a
3-bit flash quantizer, from a 16 MHz clock and a 1.8 V supply (1.71 to 1.89 V, -40 to
85 C). Its noise-transfer zeros follow 1 + (13/8)z^-1 + z^-2, and the 13/8 comes from an
exact ratio of 13 to 8 unit capacitors in the first integrator, so the notch rests on
capacitor matching rather than on absolute values.

The circuit is hand-written SPICE on the kit's devices, with one block a file in
`spice/`. The clock-phase generator is synthesizable SystemVerilog in `rtl/`, mapped onto
the kit's standard cells and simulated at transistor level in every whole-circuit run.
The first integrator is drawn in Magic by `layout/int1.tcl` and passes DRC and LVS.

While `rst_n` is low, and until the start of the second phase 1 after it rises, the
phase generator asserts `clear`. Clear shorts each integrating capacitor through a
T-switch, so both amplifiers start as unity-gain buffers with their common-mode loops
closed, and the resonator starts empty.

## Block diagram

```
            +---------------------- INT1 ----------------------+
 inp/inn -->| 8 Cu u  +  8 Cu (-x2)  +  13 Cu (-x1)  -> C_I 8 Cu |--+--> x1 ----+
            | DAC 7 x 2 Cu on vrp/vrn  ota + SC CMFB, clear     |  |           |
            +---------------------------------------------------+  |     +-----v-----+
                 ^                          ^                      |     |  flash    |
                 | x2                       | therm, thermb        |     | 7 x       |
            +----+----------- INT2 (chopped) ---------------+      |     | StrongARM |
 inp/inn -->| 8 Cu u + 3 Cu x1, top-plate chopper, C_I 8 Cu |<-----+     +-----+-----+
            | DAC 7 x 1 Cu on vrp2/vrn2  ota + CMFB, clear  |                  |
            +-----------------------------------------------+                  |
 ladder: vrp vrn vrp2 vrn2 vcm tp2 and thresholds    bias: mirrors from ibias  |
 phase_gen: p1 p1e p2 p2e, chop, chopper halves, clear, strobe, code  <--------+--> code[2:0]
```

## Ports

| Port | Direction | Function |
|---|---|---|
| vdd, vss | supply | 1.8 V supply and ground |
| ibias | input | 10 uA bias current, sunk into the chip |
| clk | input | 16 MHz clock, 50% duty |
| rst_n | input | asynchronous reset of the chop and code registers, active low |
| inp, inn | input | differential input, common mode vdd/2, full scale 0.7 V differential peak at 1.8 V |
| code2, code1, code0 | output | output code, 0 to 7, changes on the falling clock edge |

## Results

The datasheet for integrating the block is `doc/datasheet.rst`.

Every figure below comes from the clean-clone run of `.ci/run` described under Getting
started, a transistor-level ngspice run through `signoff run signoff/lasso_notch.toml`
and `signoff run signoff/int1.toml`. In both, INT1 is its merged Magic extraction
(capacitance only), and the other blocks are schematics. The
peak SNDR and SFDR come from the model, with parameters from block runs on the same
netlists. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V,
85 C) and ff_cold (1.89 V, -40 C). A row marked open stands on `signoff/pending` with
its reason.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| tone_typical (modulator_tt) | -6.5 to -5.5 dBFS | -6.04 | | | | met |
| power (modulator_tt) | at most 10 mW | 7.66 | | | | met |
| model_agreement (modulator_tt), model against transistors on the same 160 clocks | at most 0.3 dB | 0.064 | | | | met |
| resonator_coefficient (coefficient, 20 seeds) | 1.620125 to 1.629875 | seed 14 at 1.6317, the others 1.6244 to 1.6291 | seed 17 at 0.6248, the others 1.6211 to 1.6250 | seeds 18 and 20 at 1.3204 and 1.0622, the others 1.6227 to 1.6284 | seeds 2, 13, 14 at 1.6300 to 1.6315, the others 1.6223 to 1.6274 | open |
| notch_all_corners (modulator) | 6.380 to 6.450 MHz | 6.431 | 6.401 | 6.414 | 6.418 | met |
| ota1_phase_margin (ota1_loop) | at least 55 deg | 61.5 | 57.1 | 67.6 | 54.2 | open |
| ota1_cm_phase_margin (ota1_loop) | at least 45 deg | 51.4 | 50.8 | 51.1 | 50.6 | met |
| ota2_phase_margin (ota2_loop) | at least 55 deg | 61.5 | 81.8 | 68.6 | 55.6 | met |
| ota2_cm_phase_margin (ota2_loop) | at least 45 deg | 56.8 | 57.2 | 56.8 | 55.8 | met |
| int1_settling (int1_step) | at most 25 ns | | no value, 0.117% off at 27.4 ns | no value, 0.134% off at 27.4 ns | | open |
| startup (startup) | at most 32 cycles | 10 | 7 | 9 | 8 | met |
| peak_sndr (model_sndr) | at least 56 dB, stretch 60 dB | 67.0 | 67.2 | 67.0 | 67.7 | met, stretch met |
| sfdr (model_sfdr, 20 seeds) | at least 60 dBc, stretch 66 dBc | 70.10 to 75.96 | 69.59 to 75.41 | 69.19 to 75.50 | 68.53 to 74.80 | met, stretch met |
| logic_reset (Icarus) | 0 unknown outputs | 0 | | | | met |
| logic_bench (Icarus) | 0 failed checks | 0 | | | | met |
| logic_routing (logic_flow) | 0 violations | 0 | | | | met |
| logic_setup_slack, logic_hold_slack (logic_flow), slow and fast library corners, 5% derate | at least 0 ns | 17.620 and 0.377 | | | | met |
| int1_own_gain (int1_gain) | -0.629875 to -0.620125 | -0.6228 | -0.6243 | -0.6229 | -0.6241 | met |
| ota1_open_loop_gain, ota2_open_loop_gain (loop benches) | at least 80 dB | 78.3 | 82.9 | 76.4 | 80.6 | open |
| ota1_cm_loop_ratio (ota1_loop) | at least 3 | 0.89 | 0.59 | 0.71 | 1.61 | open |
| ota2_cm_loop_ratio (ota2_loop) | at least 3 | 0.56 | 0.37 | 0.44 | 1.02 | open |
| chopper_nonoverlap (phases) | at least 0.4 ns | 0.86 | 0.71 | 0.75 | 0.57 | met |

The drawn INT1 misses three rows that its schematic met before it was drawn, because
its wiring loads the first amplifier. It settles about 3 ns too late at both slow
corners, its hold-loop margin at ff_cold falls from 57.6 to 54.2 deg, and its slower
settling lifts the coefficient by 0.1 to 0.3% (design note "Extracted first integrator
in the models configuration"). The model's settling residual is still a single-pole
estimate, so its SNDR and SFDR leave out most of that settling error.

The int1_own_gain row is the project's own. It fits INT1's own-output gain 1 - a after
clear, with x2 stepped once, and it is the row that the twelve-unit fault must fail.
The loop benches replace the switched-capacitor common-mode feedback by a 10 Mohm path
and hold every switch, so their margins are small-signal only. The common-mode
behaviour of the switched-capacitor loop is judged by the coefficient and startup
transients. The project's other rows hold at every corner: the transmission gate's
largest on-resistance is 131, 286, 192 and 87 ohm (limit 300), the comparator decides in
1.21, 1.33, 1.48 and 0.98 ns (limit 5), the reference settles to within 0.0015% of V_R
(limit 0.03%), and the phases keep 1.63, 1.55, 1.75 and 1.11 ns of non-overlap (limit
1) with 1.04, 1.15, 1.29 and 0.72 ns of early lead (limit 0.5). The top-plate chopper's
two halves move at least 0.027 ns inside the gap before phase 1 (at ff_cold), and chop
moves at least 0.136 ns inside the time when both halves are off.
The logic_bench row runs the phase generator's RTL on the kit's functional cell models in
Icarus and counts failed checks of the phase order, chop, clear and code, and it is the
row that the ones-count fault must fail.

The phase generator gives each integrator its own complement phase lines, each with
one driving cell, so it goes through the stock OpenROAD flow. The logic_flow bench
(`make rtl-flow`) routes it and times it at the kit's slow and fast library corners.

The first integrator in `signoff/int1.toml` has zero DRC errors in the kit's KLayout
deck and in Magic's full rules, matches its schematic in LVS, and covers 93,231 um².
`make layout` also extracts the block with Magic and merges each transistor's fingers
into one device. Both `signoff/int1.toml` and `signoff/lasso_notch.toml` simulate that
netlist, capacitance only, so every bench that holds INT1 runs on the drawn block. Each block's
shortest bench was also run once at the crossings of the specification's ranges with
`make crossings`, and the table is in `doc/design_notes.rst`.

The plots below are drawn by `scripts/plots.py` (`make plots`) from the runs that made
the table: the output spectrum of the 160-clock typical run, read from its last 150
codes, the resonator's x1 over the 12 clocks of the coefficient bench at tt after
clear, and the fitted coefficient of every seed at every corner. The layout pictures are drawn by `make layout-picture`.

![Output spectrum of the typical transistor-level run](doc/modulator_tt_spectrum.png)

![Free-running resonator at tt](doc/coefficient_orbit.png)

![Resonator coefficient over 20 mismatch seeds at each corner](doc/coefficient_seeds.png)

![The first integrator as drawn](doc/int1_layout.png)

![Assignment of the unit capacitors in the first integrator's array](doc/int1_array.png)

## What you need

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, Yosys, Icarus Verilog, Verilator, Magic, Netgen, OpenROAD, KLayout, the
OpenROAD flow scripts under `$FLOW_HOME` and the sky130A PDK under `$PDK_ROOT`. The
layout pictures also need KLayout's Python module. Only a run whose last line is
`SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` still has
items on `signoff/pending`, each with its reason.

## Getting started

Run the typical whole-circuit bench (160 clocks at tt) on a fresh machine with

```
make main
```

and the measurement tests with

```
make test
```

Both install the Python packages first. CI (`.ci/run`) builds the phase generator's
netlist and the drawn first integrator, runs the tests, then runs `signoff run` on each
configuration in `signoff/` and prints its CPU time against a budget of 200 CPU-minutes.
On a clean clone with eight cores and an empty HOME, signing off four benches at a
time, the whole of `.ci/run` took 42 min 32 s and 161.3 CPU-minutes, and it passed:
signoff/int1.toml ended `SIGNOFF PASS` with its twelve-unit and layout faults caught, and
signoff/lasso_notch.toml `SIGNOFF OPEN`, with every failure on `signoff/pending` and its
planted logic and second-integrator faults caught. A 2-core run has not been made.

`make signoff` runs the whole sign-off, and `make sim BENCH=coefficient CORNER=ss_cold`
runs one bench at one corner. `make layout` draws the first integrator, `make crossings`
runs each block's shortest bench at the crossings of the specification's ranges, and
`make overload` runs the whole circuit through an input overload at ss_cold. The last
two are outside CI, and their results are recorded in `doc/design_notes.rst`.
`make rtl-flow` runs the phase generator through the stock OpenROAD flow, as the
logic_flow bench does, and keeps its run in `build/logic_flow`.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, with the reason for each size beside the device |
| layout/ | the Magic script that draws the first integrator, and its guide |
| rtl/ | the clock-phase generator, its synthesis script, its reset test and its logic testbench |
| flow/ | the stock OpenROAD flow's configuration, constraints and timing report for the phase generator |
| benches/ | ngspice testbenches, the whole-circuit command bench and the crossings configuration |
| lasso_notch/ | measurement code: code files, spectra, fits, settling, start-up and overload |
| scripts/ | the netlist generator and the flow script for the phase generator, and the picture generators |
| tests/ | tests of the measurement code, their generated cases and the planted faults |
| signoff/ | the sign-off configurations, the locked limits and the pending list |
| doc/ | the datasheet, the design review, the design notes and the pictures |
