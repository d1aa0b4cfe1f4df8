* int1_step: first integrator settling after a full-scale DAC step

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Timing
* Six clocks at code 0 with u at +full scale, then code 7 with u at -full scale: the
* seventh dump moves x1 by about 0.88 V differential, every DAC element switching.
.param tclk = 62.5n
.param tedge = 0.2n
.param tstep = {6*tclk}
.param ufull = {0.5 * 0.7 * vdd / 1.8}

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* References, bias and the loads on x1
xladder vdd vss vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder
xbias ibias b1 b2 vdd vss bias
xflash x1p x1n strobe t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ tn3 tn2 tn1 vcm tp1 tp2 tp3 vdd vss flash
ct0 t0 vss 5f
ct1 t1 vss 5f
ct2 t2 vss 5f
ct3 t3 vss 5f
ct4 t4 vss 5f
ct5 t5 vss 5f
ct6 t6 vss 5f
ctb0 tb0 vss 5f
ctb1 tb1 vss 5f
ctb2 tb2 vss 5f
ctb3 tb3 vss 5f
ctb4 tb4 vss 5f
ctb5 tb5 vss 5f
ctb6 tb6 vss 5f

* Input steps from +full scale to -full scale in the gap before the step clock
vinp inps 0 pwl(0 {vdd/2 + ufull} {tstep - 1.5n} {vdd/2 + ufull} {tstep - 0.5n} {vdd/2 - ufull})
vinn inns 0 pwl(0 {vdd/2 - ufull} {tstep - 1.5n} {vdd/2 - ufull} {tstep - 0.5n} {vdd/2 + ufull})
rinp inps inp 100
rinn inns inn 100

* Second state held at mid-supply
vx2 x2s 0 {vdd/2}
rx2p x2s x2p 100
rx2n x2s x2n 100

* Phases from bench sources
.include benches/bench_phases.spice

* DAC steps from code 0 to code 7 during phase 1 of the step clock
vdac dacs 0 pwl(0 0 {tstep + 10n} 0 {tstep + 10.2n} {vdd})
vdacb dacbs 0 pwl(0 {vdd} {tstep + 10n} {vdd} {tstep + 10.2n} 0)
rd0 dacs dac1_0 200
rd1 dacs dac1_1 200
rd2 dacs dac1_2 200
rd3 dacs dac1_3 200
rd4 dacs dac1_4 200
rd5 dacs dac1_5 200
rd6 dacs dac1_6 200
rb0 dacbs dac1b_0 200
rb1 dacbs dac1b_1 200
rb2 dacbs dac1b_2 200
rb3 dacbs dac1b_3 200
rb4 dacbs dac1b_4 200
rb5 dacbs dac1b_5 200
rb6 dacbs dac1b_6 200

* First integrator, joined at the feedback side, with the second as its load
xint1 inp inn x2p x2n x1p x1n x1p x1n vrp vrn vcm
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd vss b1 int1
xint2 inp inn x1p x1n y2p y2n wp wn wp wn vrp2 vrn2 vcm
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd vss b2 int2
cy2p y2p vss 400f
cy2n y2n vss 400f

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save x1p x1n
tran 0.2n 440n 370n
let x1 = v(x1p) - v(x1n)
wrdata step.txt x1
.endc

.end
