* int1_step: first integrator settling after a full-scale DAC step

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Timing
* Four clocks with the DAC balanced and no input while the common-mode loops settle,
* eight at code 0 with u at +full scale, where the integrator's self-gain of -5/8
* draws x1 to -0.27 V, then code 7 with u at -full scale: the thirteenth dump moves x1
* by about 0.88 V differential, every DAC element switching.
.param tclk = 62.5n
.param tedge = 0.2n
.param twarm = {4*tclk}
.param tstep = {12*tclk}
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

* Input rises to +full scale after the warm-up and steps to -full scale in the gap
* before the step clock
vinp inps 0 pwl(0 {vdd/2} {twarm - 1.5n} {vdd/2} {twarm - 0.5n} {vdd/2 + ufull} {tstep - 1.5n} {vdd/2 + ufull} {tstep - 0.5n} {vdd/2 - ufull})
vinn inns 0 pwl(0 {vdd/2} {twarm - 1.5n} {vdd/2} {twarm - 0.5n} {vdd/2 - ufull} {tstep - 1.5n} {vdd/2 - ufull} {tstep - 0.5n} {vdd/2 + ufull})
rinp inps inp 100
rinn inns inn 100

* Second state held at mid-supply
vx2 x2s 0 {vdd/2}
rx2p x2s x2p 100
rx2n x2s x2n 100

* Phases from bench sources
.include benches/bench_phases.spice

* DAC balanced during the warm-up, code 0 until the step clock, then code 7
* During the warm-up elements 0 to 2 are set and 3 to 5 clear, and element 6 has both
* select lines low, so both of its sides go to vrp. The DAC then adds no differential
* charge and only one element's common-mode charge while the common-mode loops settle.
vdaca daca 0 pwl(0 {vdd} {twarm + 10n} {vdd} {twarm + 10.2n} 0 {tstep + 10n} 0 {tstep + 10.2n} {vdd})
vdacb dacb 0 pwl(0 0 {twarm + 10n} 0 {twarm + 10.2n} {vdd} {tstep + 10n} {vdd} {tstep + 10.2n} 0)
vdacc dacc 0 pwl(0 0 {tstep + 10n} 0 {tstep + 10.2n} {vdd})
vdacd dacd 0 pwl(0 {vdd} {tstep + 10n} {vdd} {tstep + 10.2n} 0)
rd0 daca dac1_0 200
rd1 daca dac1_1 200
rd2 daca dac1_2 200
rd3 dacc dac1_3 200
rd4 dacc dac1_4 200
rd5 dacc dac1_5 200
rd6 dacc dac1_6 200
rb0 dacb dac1b_0 200
rb1 dacb dac1b_1 200
rb2 dacb dac1b_2 200
rb3 dacd dac1b_3 200
rb4 dacd dac1b_4 200
rb5 dacd dac1b_5 200
rb6 dacb dac1b_6 200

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
option klu
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save x1p x1n
tran 0.2n 815n 745n
let x1 = v(x1p) - v(x1n)
wrdata step.txt x1
.endc

.end
