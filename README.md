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

RESULTS_TABLE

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

Both install the Python packages first. `make signoff` runs the whole sign-off, and
`make sim BENCH=coefficient CORNER=ss_cold` runs one bench at one corner. The Makefile
names every job.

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
