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

## Block diagram

```
            +---------------------- INT1 ----------------------+
 inp/inn -->| 8 Cu u  +  8 Cu (-x2)  +  13 Cu (-x1)  -> C_I 8 Cu |--+--> x1 ----+
            | DAC 7 x 2 Cu on vrp/vrn     OTA1 + SC CMFB        |  |           |
            +---------------------------------------------------+  |     +-----v-----+
                 ^                          ^                      |     |  flash    |
                 | x2                       | therm, thermb        |     | 7 x       |
            +----+----------- INT2 (chopped) ---------------+      |     | StrongARM |
 inp/inn -->| 8 Cu u + 3 Cu x1, top-plate chopper, C_I 8 Cu |<-----+     +-----+-----+
            | DAC 7 x 1 Cu on vrp2/vrn2   OTA2 + SC CMFB    |                  |
            +-----------------------------------------------+                  |
 ladder: vrp vrn vrp2 vrn2 vcm and thresholds    bias: mirrors from ibias      |
 phase_gen: p1 p1e p2 p2e, chop, strobe, code register  <----------------------+--> code[2:0]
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

Every figure below comes from a transistor-level ngspice run of the schematic netlists
(no layout is drawn yet), through `signoff run signoff/lasso_notch.toml` or
`signoff sim signoff/lasso_notch.toml BENCH --corner CORNER`. The corners are tt
(1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot (1.71 V, 85 C) and ff_cold (1.89 V,
-40 C). A row marked open stands on `signoff/pending` with its reason.

| Row (bench) | Limit | tt | ss_cold | ss_hot | ff_cold | Status |
|---|---|---|---|---|---|---|
| tone_typical (modulator_tt) | -6.5 to -5.5 dBFS | -5.97 | | | | met |
| power (modulator_tt) | at most 10 mW | 6.10 | | | | met |
| resonator_coefficient (coefficient, 20 seeds) | 1.620125 to 1.629875 | 1.6244 to 1.6288 | 14 of 20 seeds lose the common mode | 11 of 20 seeds lose the common mode | up to 1.6317, 1 of 19 seeds run loses the common mode | open |
| notch_all_corners (modulator) | 6.380 to 6.450 MHz | 6.427 | no notch | 6.433 | 6.426 | open |
| ota1_phase_margin (ota1_loop) | at least 55 deg | 59.7 | 66.4 | 67.1 | 55.0 | met |
| ota1_cm_phase_margin (ota1_loop) | at least 45 deg | 62.4 | 61.1 | 64.3 | 61.0 | met |
| ota2_phase_margin (ota2_loop) | at least 55 deg | 63.8 | 82.6 | 69.1 | 61.0 | met |
| ota2_cm_phase_margin (ota2_loop) | at least 45 deg | 60.6 | 61.5 | 63.8 | 57.4 | met |
| int1_settling (int1_step) | at most 25 ns | | 26.8 | step lost | | open |
| startup (startup) | at most 32 cycles | 7 | never ready | 8 | 8 | open |
| logic_reset (Icarus) | 0 unknown outputs | 0 | | | | met |
| peak_sndr, sfdr, model_agreement, logic rows | | | | | | open, not built |

The first amplifier's DC gain, printed beside its margins, is 70.0, 84.4, 68.4 and
71.2 dB at the four corners, short of the 80 dB the plan asks for. The project's own rows
hold at every corner: the transmission gate's largest on-resistance is 131, 286, 192 and
87 ohm (limit 300), the comparator decides in 1.21, 1.33, 1.48 and 0.98 ns (limit 5),
the reference settles to within 0.0015% of V_R (limit 0.03%), and the phases keep
1.78, 1.75, 1.86 and 1.21 ns of non-overlap (limit 1) with 1.10, 1.23, 1.36 and 0.78 ns
of early lead (limit 0.5).

The plots below are drawn by `scripts/plots.py` (`make plots`) from the runs that made
the table: the output spectrum of the 160-clock typical run, read from its last 150
codes, and the resonator's x1 over the 16 clocks of the coefficient bench at tt.

![Output spectrum of the typical transistor-level run](doc/modulator_tt_spectrum.png)

![Free-running resonator at tt](doc/coefficient_orbit.png)

## What you need

The project needs `signoff`, the sign-off command installed on this machine, together
with ngspice, Yosys, Icarus Verilog and the sky130A PDK under `$PDK_ROOT`. Only a run
whose last line is `SIGNOFF PASS` is signed off. A run that ends in `SIGNOFF OPEN` still
has items on `signoff/pending`, each with its reason.

## Getting started

Run the typical whole-circuit bench (160 clocks at tt) on a fresh machine with

```
make main
```

and the measurement tests with

```
make test
```

Both install the Python packages first. CI (`.ci/run`) builds the netlist, runs the tests
and then `signoff run` on each configuration in `signoff/`. On a clean clone with eight
cores its spec runs took 1,848 s and 2,024 s in two runs, more than the 30 minutes aimed at,
because the 162-clock typical run alone takes about 20 minutes. The planted fault then
reruns the coefficient bench, whose 80 runs took about 14 minutes in the spec phase.

`make signoff` runs the whole sign-off, and `make sim BENCH=coefficient CORNER=ss_cold`
runs one bench at one corner. The Makefile names every job.

## Layout of the repository

| Folder | Contents |
|---|---|
| spice/ | one subcircuit a block, with the reason for each size beside the device |
| rtl/ | the clock-phase generator, its synthesis script and its reset test |
| benches/ | ngspice testbenches and the whole-circuit command bench |
| lasso_notch/ | measurement code: code files, spectra, fits, settling and start-up |
| tests/ | tests of the measurement code, their generated cases and the planted faults |
| signoff/ | the sign-off configuration, the locked limits and the pending list |
| doc/ | the design review and the design notes |
