* coefficient: free-running resonator, DAC held

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Timing
.param tclk = 62.5n
.param tedge = 0.2n
.param twarm = 4
.param tstart = {twarm*tclk + 10n}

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

* DAC balanced for four clocks, then held at code 5, level +1.5 steps
* During the warm-up elements 0 to 2 are set and 3 to 5 clear, and element 6 has both
* select lines low, so both of its sides go to vrp. The DAC then adds no differential
* charge and only one element's common-mode charge while the common-mode loops settle.
* The resonator has no damping, so it must start from an empty state.
vhi hi 0 {vdd}
vlo lo 0 0
vhold hold 0 pwl(0 0 {tstart} 0 {tstart + tedge} {vdd})
vholdb holdb 0 pwl(0 {vdd} {tstart} {vdd} {tstart + tedge} 0)
rd0 hi dac1_0 200
rd1 hi dac1_1 200
rd2 hi dac1_2 200
rd3 hold dac1_3 200
rd4 hold dac1_4 200
rd5 lo dac1_5 200
rd6 lo dac1_6 200
rb0 lo dac1b_0 200
rb1 lo dac1b_1 200
rb2 lo dac1b_2 200
rb3 holdb dac1b_3 200
rb4 holdb dac1b_4 200
rb5 hi dac1b_5 200
rb6 hold dac1b_6 200

* Resonator, loops joined at the feedback side
xint1 inp inn x2p x2n x1p x1n x1p x1n vrp vrn vcm
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd vss b1 int1
xint2 inp inn x1p x1n x2p x2n wp wn wp wn vrp2 vrn2 vcm
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b vdd vss b2 int2

.control
set num_threads=1
option klu
option reltol=1e-3
save x1p x1n
tran 1n 1250n
let x1d = v(x1p) - v(x1n)

* Sample x1 at the end of each phase 2 after the warm-up
echo "n x1" > x1.txt
let n = 0
while n < 16
  let t = (n + 4)*62.5e-9 + 60e-9
  meas tran sample_x1 find x1d at=$&t
  echo "$&n $&sample_x1" >> x1.txt
  let n = n + 1
end
.endc

.end
