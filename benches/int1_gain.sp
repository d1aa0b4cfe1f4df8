* int1_gain: first integrator's own-output gain after clear

* Blocks
* The loads, the references and the bias are schematics in every configuration. Where
* a configuration lists them as cells, it supplies them in place of these copies.
.include spice/tgate.spice
.include spice/strongarm.spice
.include spice/flash.spice
.include spice/ladder.spice
.include spice/bias.spice
.include spice/int1.spice

* Timing
* The run starts from zero on every node (uic), because the extracted block's operating
* point does not converge and its transient search costs ten minutes. Clear is held for
* five clocks while the supplies, references and common-mode loops come up, and is
* released as phase 1 of clock 5 begins. The DAC holds code 5 from the start, and x2
* steps from +0.2 V to -0.2 V differential in the gap before clock 9, so the x2 weight
* and the offset separate in the fit.
.param tclk = 62.5n
.param tedge = 0.2n
.param tclear = {5*tclk + 1.5n}
.param tx2 = {9*tclk - 0.5n}
.param x2half = 0.1

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* References, bias and the flash as the load on x1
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

* Second integrator's x1 branch as the other load
* Its 3 units per side sample x1 in phase 1 and dump in phase 2 into a top plate that
* stands at vcm in both phases, as INT2's summing node nearly does.
xload_sample_p x1p load_bottom_p p1 p1_b vdd vss tgate w=4
xload_dump_p load_bottom_p vcm p2 p2_b vdd vss tgate w=4
xload_top_p load_top_p vcm vdd vss vdd vss tgate w=4
xcload_p0 load_top_p load_bottom_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcload_p1 load_top_p load_bottom_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcload_p2 load_top_p load_bottom_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xload_sample_n x1n load_bottom_n p1 p1_b vdd vss tgate w=4
xload_dump_n load_bottom_n vcm p2 p2_b vdd vss tgate w=4
xload_top_n load_top_n vcm vdd vss vdd vss tgate w=4
xcload_n0 load_top_n load_bottom_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcload_n1 load_top_n load_bottom_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcload_n2 load_top_n load_bottom_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Input held at mid-supply through the driver's 100 ohm
vin uin 0 {vdd/2}
rinp uin inp 100
rinn uin inn 100

* Second state from a bench source through 100 ohm, stepped once
vx2p x2ps 0 pwl(0 {vdd/2 + x2half} {tx2} {vdd/2 + x2half} {tx2 + tedge} {vdd/2 - x2half})
vx2n x2ns 0 pwl(0 {vdd/2 - x2half} {tx2} {vdd/2 - x2half} {tx2 + tedge} {vdd/2 + x2half})
rx2p x2ps x2p 100
rx2n x2ns x2n 100

* Phases and clear from bench sources
.include benches/bench_phases.spice

* DAC held at code 5 through the latches' 200 ohm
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

* First integrator, joined at the feedback side
xint1 inp inn x2p x2n x1p x1n x1p x1n vrp vrn vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b1 int1

.control
set num_threads=1
option klu
option reltol=1e-4
save x1p x1n x2p x2n
tran 0.5n 815n uic
let x1d = v(x1p) - v(x1n)
let x2d = v(x2p) - v(x2n)

* Sample x1 and x2 just before each phase 1 ends, from the clock of release
* The own-output branch samples x1 until the early phase opens at 29 ns.
echo "n x1 x2" > gain.txt
let n = 0
while n < 8
  let t = (n + 5)*62.5e-9 + 28.5e-9
  meas tran sample_x1 find x1d at=$&t
  meas tran sample_x2 find x2d at=$&t
  echo "$&n $&sample_x1 $&sample_x2" >> gain.txt
  let n = n + 1
end
.endc

.end
