* coefficient: free-running resonator, DAC held

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Timing
* Clear holds both integrators empty for three clocks and is released as phase 1 rises.
.param tclk = 62.5n
.param tedge = 0.2n
.param tclear = {3*tclk + 1.5n}

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* References, bias and quantizer load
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

* Input held at mid-supply through a source resistance
vin uin 0 {vdd/2}
rinp uin inp 100
rinn uin inn 100

* Phases from bench sources
.include benches/bench_phases.spice

* DAC held at code 5, level +1.5 steps
vhi hi 0 {vdd}
vlo lo 0 0
rd0 hi dac1_0 200
rd1 hi dac1_1 200
rd2 hi dac1_2 200
rd3 hi dac1_3 200
rd4 hi dac1_4 200
rd5 lo dac1_5 200
rd6 lo dac1_6 200
rb0 lo dac1b_0 200
rb1 lo dac1b_1 200
rb2 lo dac1b_2 200
rb3 lo dac1b_3 200
rb4 lo dac1b_4 200
rb5 hi dac1b_5 200
rb6 hi dac1b_6 200

* Resonator, loops joined at the feedback side
* The top plates reset to tp2, 0.1 V above vcm, which keeps the input pair's tail in
* saturation at ss_cold. This level also raises the fitted coefficient by about 0.8% at
* tt, by a mechanism not yet separated (the kit's MIM model is a linear capacitor).
xint1 inp inn x2p x2n x1p x1n x1p x1n vrp vrn vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b1 int1
xint2 inp inn x1p x1n x2p x2n wp wn wp wn vrp2 vrn2 vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b2 int2

.control
set num_threads=1
option klu
option reltol=1e-3
save x1p x1n wp wn xint1.suma xint1.sumb xint2.suma xint2.sumb
tran 1n 940n
let x1d = v(x1p) - v(x1n)

* Read the common mode across each integrating capacitor at release
* Read it at the end of the first phase 1, after the clear switches have injected their
* charge and the sampling transient has died out.
let t = 3*62.5e-9 + 27e-9
let across1 = (v(xint1.suma) + v(xint1.sumb) - v(x1p) - v(x1n))/2
let across2 = (v(xint2.suma) + v(xint2.sumb) - v(wp) - v(wn))/2
meas tran cm1 find across1 at=$&t
meas tran cm2 find across2 at=$&t
let clear_cm_mv = 1000*cm1
let clear_cm2_mv = 1000*cm2
echo "clear_cm_mv = $&clear_cm_mv"
echo "clear_cm2_mv = $&clear_cm2_mv"

* Sample x1 at the end of each phase 2 after clear
echo "n x1" > x1.txt
let n = 0
while n < 12
  let t = (n + 3)*62.5e-9 + 60e-9
  meas tran sample_x1 find x1d at=$&t
  echo "$&n $&sample_x1" >> x1.txt
  let n = n + 1
end
.endc

.end
