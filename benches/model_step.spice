* Integrator settling for the model

* The including deck loads the corner's models and cells and spice/int2.spice. Both
* integrators start in clear inside phase 1, so the operating point has a dc path on
* every node, and clear is released 1.5 ns later. Phase 1 then samples the inputs with both states at
* zero, and phase 2 dumps a step of 4 steps (0.8 V differential at 1.8 V, the swing
* at -2 dBFS) into each, with every DAC element switching. Phase 2 is held for three
* phase lengths, so the charge kept when the early phase would open can be compared
* with the charge that the integrator reaches.
.param tedge = 0.2n
.param step = {0.2 * vdd / 1.8}
.param first_input = {4 - 3.5 * 13 / 8}
.param second_input = {4 - 3.5 * 5 / 8}

* Supplies and bias
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg
xladder vdd vss vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder
xbias ibias b1 b2 vdd vss bias

* Flash input
* The seven comparators in reset load each side of x1 with about 145 fF at tt, which
* a unit of 150 fF stands for. With the flash itself the residual at tt moved by 0.5%
* and the deck took 2.4 times as long.
xflash_p x1p vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4
xflash_n x1n vss sky130_fd_pr__cap_mim_m3_1 w=8.4 l=8.4

* Phases with real edges
* Phase 1 and clear are high from the start. Phase 2 rises at 32.75 ns, as in
* benches/bench_phases.spice, and does not fall.
vp1 p1s 0 pwl(0 {vdd} 29.3n {vdd} {29.3n + tedge} 0)
vp1b p1bs 0 pwl(0 0 29.3n 0 {29.3n + tedge} {vdd})
vp1e p1es 0 pwl(0 {vdd} 28.8n {vdd} {28.8n + tedge} 0)
vp1eb p1ebs 0 pwl(0 0 28.8n 0 {28.8n + tedge} {vdd})
vp2 p2s 0 pwl(0 0 32.75n 0 {32.75n + tedge} {vdd})
vp2b p2bs 0 pwl(0 {vdd} 32.75n {vdd} {32.75n + tedge} 0)
vp2e p2es 0 pwl(0 0 32.75n 0 {32.75n + tedge} {vdd})
vp2eb p2ebs 0 pwl(0 {vdd} 32.75n {vdd} {32.75n + tedge} 0)
vclear clears 0 pwl(0 {vdd} 1.5n {vdd} {1.5n + tedge} 0)
vclearb clearbs 0 pwl(0 0 1.5n 0 {1.5n + tedge} {vdd})
vlow lows 0 0
vhigh highs 0 {vdd}
rp1 p1s p1 50
rp1b p1bs p1_b 50
rp1e p1es p1e 50
rp1eb p1ebs p1e_b 50
rp2 p2s p2 50
rp2b p2bs p2_b 50
rp2e p2es p2e 50
rp2eb p2ebs p2e_b 50
rclear clears clear 50
rclearb clearbs clear_b 50

* Chop held low, with the crossed top-plate half on
rchop lows chop 50
rchopb highs chop_b 50
rstraight lows chop_straight 50
rstraightb highs chop_straight_b 50
rcross highs chop_cross 50
rcrossb lows chop_cross_b 50

* DAC at code 7 through the latches' 200 ohm
rd0 highs dac1_0 200
rd1 highs dac1_1 200
rd2 highs dac1_2 200
rd3 highs dac1_3 200
rd4 highs dac1_4 200
rd5 highs dac1_5 200
rd6 highs dac1_6 200
rb0 lows dac1b_0 200
rb1 lows dac1b_1 200
rb2 lows dac1b_2 200
rb3 lows dac1b_3 200
rb4 lows dac1b_4 200
rb5 lows dac1b_5 200
rb6 lows dac1b_6 200

* Inputs through the driver's 100 ohm
* Each input is set so that the DAC and the input together move the state by 4 steps.
vfirst_p first_ps 0 {vdd/2 + first_input * step / 2}
vfirst_n first_ns 0 {vdd/2 - first_input * step / 2}
rfirst_p first_ps first_p 100
rfirst_n first_ns first_n 100
vsecond_p second_ps 0 {vdd/2 + second_input * step / 2}
vsecond_n second_ns 0 {vdd/2 - second_input * step / 2}
rsecond_p second_ps second_p 100
rsecond_n second_ns second_n 100

* Integrators, each the other's load
xint1 first_p first_n y2p y2n x1p x1n x1p x1n vrp vrn vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b1 int1
xint2 second_p second_n x1p x1n y2p y2n wp wn wp wn vrp2 vrn2 vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss b2 int2

.control
set num_threads=1
option klu
option reltol=1e-4

* Stop on an operating point that needs the transient fallback
optran 1 1 1 0 10u 0
save x1p x1n wp wn xint1.suma xint1.sumb xint2.suma xint2.sumb
echo "model_step: clear, phase 1 and a held phase 2, 116 ns"
tran 0.5n 116n

* Read the charge on C_I
* The voltage across the integrating capacitors is what each integrator keeps. It is
* read before phase 2 rises, when the early phase of phase 2 would start to fall 27.5 ns
* later, and two phase lengths after that.
let first_across_p = v(x1p) - v(xint1.suma)
let first_across_n = v(x1n) - v(xint1.sumb)
let second_across_p = v(wp) - v(xint2.suma)
let second_across_n = v(wn) - v(xint2.sumb)
foreach block first second
  let state = {$block}_across_p - {$block}_across_n
  let common = ({$block}_across_p + {$block}_across_n) / 2
  meas tran {$block}_release_common find common at=1.9n
  meas tran {$block}_start find state at=32.7n
  meas tran {$block}_open find state at=60.25n
  meas tran {$block}_final find state at=115.25n
  let {$block}_step_v = {$block}_final - {$block}_start
  let {$block}_residual = ({$block}_final - {$block}_open) / {$block}_step_v
end

echo "first_release_common_v = $&first_release_common"
echo "second_release_common_v = $&second_release_common"
echo "first_step_v = $&first_step_v"
echo "second_step_v = $&second_step_v"
echo "first_residual = $&first_residual"
echo "second_residual = $&second_residual"
quit 0
.endc
