* int1_step: first integrator settling after a full-scale DAC step

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Timing
* Clear holds the integrators empty for three clocks and is released as phase 1 rises.
* Seven clocks at code 0 with u at +full scale follow, where the integrator's self-gain
* of -5/8 draws x1 to about -0.27 V, then code 7 with u at -full scale: the step clock's
* dump moves x1 by about 0.88 V differential, every DAC element switching. The code and
* the input stay put after the step, so x1 holds its settled value through the next
* phase 1, where the final value is read.
.param tclk = 62.5n
.param tedge = 0.2n
.param tclear = {3*tclk + 1.5n}
.param tstep = {10*tclk}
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

* Input at +full scale, stepped to -full scale in the gap before the step clock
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

* DAC at code 0, then code 7 from phase 1 of the step clock
vdacset dacset 0 pwl(0 0 {tstep + 10n} 0 {tstep + 10.2n} {vdd})
vdacclear dacclear 0 pwl(0 {vdd} {tstep + 10n} {vdd} {tstep + 10.2n} 0)
rd0 dacset dac1_0 200
rd1 dacset dac1_1 200
rd2 dacset dac1_2 200
rd3 dacset dac1_3 200
rd4 dacset dac1_4 200
rd5 dacset dac1_5 200
rd6 dacset dac1_6 200
rb0 dacclear dac1b_0 200
rb1 dacclear dac1b_1 200
rb2 dacclear dac1b_2 200
rb3 dacclear dac1b_3 200
rb4 dacclear dac1b_4 200
rb5 dacclear dac1b_5 200
rb6 dacclear dac1b_6 200

* First integrator, joined at the feedback side, with the second as its load
* The top plates reset to tp2, 0.1 V above vcm, which keeps the input pair's tail in
* saturation at ss_cold. This level also raises the fitted coefficient by about 0.8% at
* tt, by a mechanism not yet separated (the kit's MIM model is a linear capacitor).
xint1 inp inn x2p x2n x1p x1n x1p x1n vrp vrn vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b1 int1
xint2 inp inn x1p x1n y2p y2n wp wn wp wn vrp2 vrn2 vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b2 int2
cy2p y2p vss 400f
cy2n y2n vss 400f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
option reltol=1e-4
save x1p x1n
tran 0.2n 718n 655n
let x1 = v(x1p) - v(x1n)

* Write the step
* Phase 2 of the step clock rises at 657.75 ns and is half on 0.1 ns later. Its early
* phase starts to fall at 685.25 ns, which ends the settling window. The post script
* reads the final value at 716 ns, late in the next phase 1, when the integrating
* capacitors hold x1 and the sampling transient has died out.
wrdata step.txt x1
.endc

.end
