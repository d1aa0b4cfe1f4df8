* Loop bench body shared by ota1_loop and ota2_loop

* The including deck instantiates xhold and xintegrate, two copies of the phase network
* with the probe's nodes out_p_hold, fb_p_hold and so on at the amplifier under test,
* and sets fingers and load_side for the amplifier alone.
* Every switch is held, so the switched-capacitor common-mode loop shows only its
* small-signal margin here, with a 10 Mohm path in place of its refresh. Its
* large-signal behaviour shows only in the coefficient and step transients.

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Loop probe
* Tian's probe for one fully differential break. The voltage sources have their
* positive node on the feedback side and the current sources inject into it.
* The control script sets the ac magnitudes for each run.
.subckt loop_probe driven_p driven_n load_p load_n
vprobe_p load_p driven_p dc 0 ac 0
vprobe_n load_n driven_n dc 0 ac 0
iprobe_p 0 load_p dc 0 ac 0
iprobe_n 0 load_n dc 0 ac 0
.ends loop_probe

* Summing node dc aid
* Bench-only 100 Mohm paths close each differential loop at dc and hold the summing
* nodes' common mode at the top-plate level, as after clear. A plain resistor across
* the integrating capacitor would let the input common mode follow the output. The
* aids act below 10 kHz, far under the lowest crossover.
.subckt sum_aid out_p out_n sum_a sum_b level
efollow_a follow_a level out_p out_n 0.5
efollow_b follow_b level out_n out_p 0.5
rfollow_a follow_a sum_a 100Meg
rfollow_b follow_b sum_b 100Meg
.ends sum_aid

* Phase network
* Both integrators, the flash, the ladder and the bias block, with every phase line
* held at a rail through 100 ohm and clear held low. With hold=1 the integrators are in
* phase 1, otherwise in phase 2. Each integrator's outputs and feedback side are ports,
* so the bench either joins them or puts the probe between them.
.subckt network x1_out_p x1_out_n x1_p x1_n w_out_p w_out_n w_p w_n vdd hold=1

* Bias and references
ibias vdd ibias 10u
xbias ibias b1 b2 vdd 0 bias
xladder vdd 0 vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder

* Hold the phases
vphase1 phase1 0 {hold*vdd}
vphase1_b phase1_b 0 {(1-hold)*vdd}
vphase2 phase2 0 {(1-hold)*vdd}
vphase2_b phase2_b 0 {hold*vdd}
rp1 phase1 p1 100
rp1e phase1 p1e 100
rp1b phase1_b p1_b 100
rp1eb phase1_b p1e_b 100
rp2 phase2 p2 100
rp2e phase2 p2e 100
rp2b phase2_b p2_b 100
rp2eb phase2_b p2e_b 100
rchop vdd chop 100
rchop_b 0 chop_b 100
rchop_straight vdd chop_straight 100
rchop_straight_b 0 chop_straight_b 100
rchop_cross 0 chop_cross 100
rchop_cross_b vdd chop_cross_b 100
rstrobe 0 strobe 100
rclear 0 clear 100
rclear_b vdd clear_b 100

* Hold the DAC
* Each element pair sits on the same reference on both sides, so the network stays
* as symmetric as its layout.
vhigh high 0 {vdd}
rd0 high dac1_0 200
rd1 high dac1_1 200
rd2 high dac1_2 200
rd3 high dac1_3 200
rd4 0 dac1_4 200
rd5 0 dac1_5 200
rd6 0 dac1_6 200
rb0 high dac1b_0 200
rb1 high dac1b_1 200
rb2 high dac1b_2 200
rb3 high dac1b_3 200
rb4 0 dac1b_4 200
rb5 0 dac1b_5 200
rb6 0 dac1b_6 200

* Hold the input at mid-supply
vinput input 0 {vdd/2}
rinp input inp 100
rinn input inn 100

* Integrators
xint1 inp inn x2p x2n x1_out_p x1_out_n x1_p x1_n vrp vrn vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd 0 b1 int1
xint2 inp inn x1_p x1_n x2p x2n w_out_p w_out_n w_p w_n vrp2 vrn2 vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd 0 b2 int2

* Quantizer load
xflash x1_p x1_n strobe t0 t1 t2 t3 t4 t5 t6 tb0 tb1 tb2 tb3 tb4 tb5 tb6
+ tn3 tn2 tn1 vcm tp1 tp2 tp3 vdd 0 flash
ct0 t0 0 5f
ct1 t1 0 5f
ct2 t2 0 5f
ct3 t3 0 5f
ct4 t4 0 5f
ct5 t5 0 5f
ct6 t6 0 5f
ctb0 tb0 0 5f
ctb1 tb1 0 5f
ctb2 tb2 0 5f
ctb3 tb3 0 5f
ctb4 tb4 0 5f
ctb5 tb5 0 5f
ctb6 tb6 0 5f

* Settle the floating nodes
xaid_sum1 x1_p x1_n xint1.suma xint1.sumb tp2 sum_aid
xaid_sum2 w_p w_n xint2.suma xint2.sumb tp2 sum_aid
xaid1 x1_p x1_n xint1.xota_ctrl ctrl_aid
xaid2 w_p w_n xint2.xota_ctrl ctrl_aid

.ends network

* Supply
vsupply vdd 0 {vdd}

* Probes
xprobe_hold out_p_hold out_n_hold fb_p_hold fb_n_hold loop_probe
xprobe_integrate out_p_integrate out_n_integrate fb_p_integrate fb_n_integrate loop_probe

* Amplifier alone and the control aid
.include benches/ota_alone.spice

* Open-loop gain
* Three copies with the summing nodes at the top-plate level, 0.1 V above vcm at 1.8 V,
* with the outputs
* 0.4 V a side below, at and above vcm. The middle one also takes an ac current into
* both outputs for the sense division.
vsupply_alone vdd_alone 0 {vdd}
vcm_alone vcm_alone 0 {vdd/2}
xgain_negative vdd_alone vcm_alone alone level={0.1*vdd/1.8} swing=-0.8 gain_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xgain_middle vdd_alone vcm_alone alone level={0.1*vdd/1.8} swing=0 gain_ac=1 common_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xgain_positive vdd_alone vcm_alone alone level={0.1*vdd/1.8} swing=0.8 gain_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}

* Common-mode loop ratio
* Copies with the summing-node level stepped over the range that the coefficient and
* step transients show at every corner, vcm - 0.15 V to vcm + 0.35 V at 1.8 V, each
* with an ac input on that level.
xratio_1 vdd_alone vcm_alone alone level={-0.15*vdd/1.8} level_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xratio_2 vdd_alone vcm_alone alone level={-0.05*vdd/1.8} level_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xratio_3 vdd_alone vcm_alone alone level={0.05*vdd/1.8} level_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xratio_4 vdd_alone vcm_alone alone level={0.15*vdd/1.8} level_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xratio_5 vdd_alone vcm_alone alone level={0.25*vdd/1.8} level_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}
xratio_6 vdd_alone vcm_alone alone level={0.35*vdd/1.8} level_ac=1
+ fingers={fingers} zero_length={zero_length} control_size={control_size} load_side={load_side}

.control
set num_threads=1

* Check the operating point
* A zero step deselects ngspice's transient fallback, so an operating point that gmin
* and source stepping cannot reach stops the run instead of becoming a transient one.
optran 1 1 1 0 10u 0
echo "operating point with the phases held"
op
let power_mw = -i(vsupply_alone) * v(vdd_alone) * 1000 / 9
let cm_hold_mv = 1000 * ((v(fb_p_hold) + v(fb_n_hold)) / 2 - v(xhold.vcm))
let cm_integrate_mv = 1000 * ((v(fb_p_integrate) + v(fb_n_integrate)) / 2 - v(xintegrate.vcm))
echo "output common mode from vcm: hold $&cm_hold_mv mV, integrate $&cm_integrate_mv mV"
echo "power_mw = $&power_mw"

* Run the probe excitations
* Each run drives one mode alone: run 1 the differential voltage, run 2 the
* differential current, run 3 the common-mode voltage and run 4 the common-mode
* current. An extracted block is not exactly symmetric, so a common-mode current
* driven in the same run as a differential voltage leaks into the differential
* reading, and its volt-scale response at the high-impedance feedback side
* swamps it. The amplifiers alone run with every run, and only run 1 is read for them.
foreach run 1 2 3 4
  let vp = 0
  let vn = 0
  let ip = 0
  let in = 0
  if $run = 1
    let vp = 1
    let vn = -1
  end
  if $run = 2
    let ip = 1
    let in = -1
  end
  if $run = 3
    let vp = 1
    let vn = 1
  end
  if $run = 4
    let ip = 1
    let in = 1
  end
  alter @v.xprobe_hold.vprobe_p[acmag] = $&vp
  alter @v.xprobe_hold.vprobe_n[acmag] = $&vn
  alter @i.xprobe_hold.iprobe_p[acmag] = $&ip
  alter @i.xprobe_hold.iprobe_n[acmag] = $&in
  alter @v.xprobe_integrate.vprobe_p[acmag] = $&vp
  alter @v.xprobe_integrate.vprobe_n[acmag] = $&vn
  alter @i.xprobe_integrate.iprobe_p[acmag] = $&ip
  alter @i.xprobe_integrate.iprobe_n[acmag] = $&in
  echo "probe run $run of 4"
  ac dec 20 10 3g
end

* Combine the runs by Tian's formula
* Each mode is reduced to its half circuit, so the voltage and current are the
* half difference (differential) or the mean (common mode) of the two sides.
let v1 = (ac1.v(fb_p_hold) - ac1.v(fb_n_hold)) / 2
let i1 = (ac1.i(v.xprobe_hold.vprobe_p) - ac1.i(v.xprobe_hold.vprobe_n)) / 2
let v2 = (ac2.v(fb_p_hold) - ac2.v(fb_n_hold)) / 2
let i2 = (ac2.i(v.xprobe_hold.vprobe_p) - ac2.i(v.xprobe_hold.vprobe_n)) / 2
let loop_differential_hold = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac3.v(fb_p_hold) + ac3.v(fb_n_hold)) / 2
let i1 = (ac3.i(v.xprobe_hold.vprobe_p) + ac3.i(v.xprobe_hold.vprobe_n)) / 2
let v2 = (ac4.v(fb_p_hold) + ac4.v(fb_n_hold)) / 2
let i2 = (ac4.i(v.xprobe_hold.vprobe_p) + ac4.i(v.xprobe_hold.vprobe_n)) / 2
let loop_common_hold = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac1.v(fb_p_integrate) - ac1.v(fb_n_integrate)) / 2
let i1 = (ac1.i(v.xprobe_integrate.vprobe_p) - ac1.i(v.xprobe_integrate.vprobe_n)) / 2
let v2 = (ac2.v(fb_p_integrate) - ac2.v(fb_n_integrate)) / 2
let i2 = (ac2.i(v.xprobe_integrate.vprobe_p) - ac2.i(v.xprobe_integrate.vprobe_n)) / 2
let loop_differential_integrate = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac3.v(fb_p_integrate) + ac3.v(fb_n_integrate)) / 2
let i1 = (ac3.i(v.xprobe_integrate.vprobe_p) + ac3.i(v.xprobe_integrate.vprobe_n)) / 2
let v2 = (ac4.v(fb_p_integrate) + ac4.v(fb_n_integrate)) / 2
let i2 = (ac4.i(v.xprobe_integrate.vprobe_p) + ac4.i(v.xprobe_integrate.vprobe_n)) / 2
let loop_common_integrate = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

* Find each crossover and its phase margin
* The margin is read where the loop gain magnitude first falls through 1 above 1 MHz,
* clear of the dc aids. A loop already below 1 at 1 MHz fails.
let frequencies = real(ac1.frequency)
let points = length(frequencies)
let first = 0
while frequencies[first] < 1e6
  let first = first + 1
end
foreach loop differential_hold differential_integrate common_hold common_integrate
  let magnitude = abs(loop_$loop)
  let phase = 180 / pi * cph(loop_$loop)
  let k = first + 1
  let found = 0
  if magnitude[first] < 1
    echo "ota_loop: the $loop loop gain is below 1 at 1 MHz"
    quit 1
  end
  while k < points
    if found = 0
      if magnitude[k] < 1
        let fraction = ln(magnitude[k-1]) / (ln(magnitude[k-1]) - ln(magnitude[k]))
        let crossover_$loop = frequencies[k-1] * exp(fraction * ln(frequencies[k] / frequencies[k-1]))
        let margin_$loop = 180 + phase[k-1] + fraction * (phase[k] - phase[k-1])
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "ota_loop: no crossover in the $loop loop below 3 GHz"
    quit 1
  end
  let crossover_mhz = crossover_$loop / 1e6
  let margin = margin_$loop
  echo "$loop loop: crossover $&crossover_mhz MHz, margin $&margin deg"
end

* Report the worse network of each loop
let pm_deg = min(margin_differential_hold, margin_differential_integrate)
let cm_pm_deg = min(margin_common_hold, margin_common_integrate)
let ugf_integrate_mhz = crossover_differential_integrate / 1e6
echo "pm_deg = $&pm_deg"
echo "cm_pm_deg = $&cm_pm_deg"
echo "ugf_integrate_mhz = $&ugf_integrate_mhz"

* Read the open-loop gain at 10 Hz over the swing
* The swing is differential, so 0.8 V places each output 0.4 V from vcm.
let gain_negative = 20 * log10(abs(ac1.v(xgain_negative.out_p)[0] - ac1.v(xgain_negative.out_n)[0]))
let gain_middle = 20 * log10(abs(ac1.v(xgain_middle.out_p)[0] - ac1.v(xgain_middle.out_n)[0]))
let gain_positive = 20 * log10(abs(ac1.v(xgain_positive.out_p)[0] - ac1.v(xgain_positive.out_n)[0]))
echo "open-loop gain: $&gain_negative dB at -0.8 V, $&gain_middle dB at 0 V, $&gain_positive dB at 0.8 V differential"
let a0_db = min(gain_negative, min(gain_middle, gain_positive))
echo "a0_db = $&a0_db"

* Read the sense division at 1 MHz
* Within a phase the output common mode reaches ctrl through the sense capacitor
* against ctrl's own capacitance, so an output step moves ctrl by this fraction.
let common = (ac1.v(xgain_middle.out_p)[first] + ac1.v(xgain_middle.out_n)[first]) / 2
let division = abs(ac1.v(xgain_middle.ctrl)[first] / common)
echo "sense division: $&division"

* Read the common-mode loop ratio at 10 Hz
* With the common-mode loop closed at dc, ctrl moves to cancel the first-stage current
* that the tail adds as the summing nodes move, so d(ctrl)/d(sum) is the tail path's
* transconductance over the control path's. In phase 1 the summing nodes follow the
* outputs through the integrating capacitors, so the positive path's gain is that
* ratio, and the common-mode feedback's is the sense division. cm_loop_ratio is the
* second over the first, worst over the six levels. cm_loop_ratio_running is the worst
* from vcm + 0.05 V up, the range the summing nodes keep once clear is released. The
* two lower levels occur only in the first clocks of clear, where the clear sense
* closes the loop with a division of 1.
let slope_1 = abs(ac1.v(xratio_1.ctrl)[0])
let slope_2 = abs(ac1.v(xratio_2.ctrl)[0])
let slope_3 = abs(ac1.v(xratio_3.ctrl)[0])
let slope_4 = abs(ac1.v(xratio_4.ctrl)[0])
let slope_5 = abs(ac1.v(xratio_5.ctrl)[0])
let slope_6 = abs(ac1.v(xratio_6.ctrl)[0])
let ratios = vector(6)
let ratios[0] = division / slope_1
let ratios[1] = division / slope_2
let ratios[2] = division / slope_3
let ratios[3] = division / slope_4
let ratios[4] = division / slope_5
let ratios[5] = division / slope_6
print ratios
let cm_loop_ratio = vecmin(ratios)
let running = vector(4)
let running[0] = ratios[2]
let running[1] = ratios[3]
let running[2] = ratios[4]
let running[3] = ratios[5]
let cm_loop_ratio_running = vecmin(running)
echo "cm_loop_ratio_running = $&cm_loop_ratio_running"
echo "cm_loop_ratio = $&cm_loop_ratio"
.endc
