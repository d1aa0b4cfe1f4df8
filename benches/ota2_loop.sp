* ota2_loop: second OTA loop margins in the second integrator

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice

* Loop probe
* Tian's probe for one fully differential break. The voltage sources have their
* positive node on the feedback side and the current sources inject into it.
* The control script sets the ac magnitudes for the four runs.
.subckt loop_probe driven_p driven_n load_p load_n
vprobe_p load_p driven_p dc 0 ac 0
vprobe_n load_n driven_n dc 0 ac 0
iprobe_p 0 load_p dc 0 ac 0
iprobe_n 0 load_n dc 0 ac 0
.ends loop_probe

* Common-mode feedback dc aid
* The sense capacitors leave ctrl with no dc path. A 10 Mohm path from the level that
* the refresh would set gives the op the same common-mode loop, and lies a decade
* below the lowest frequency that matters.
.subckt ctrl_aid sense_p sense_n ctrl target reference
eshift_p sense_p shifted_p target reference 1
eshift_n sense_n shifted_n target reference 1
rshift_p shifted_p ctrl 10Meg
rshift_n shifted_n ctrl 10Meg
.ends ctrl_aid

* Summing node dc aid
* Bench-only 100 Mohm paths close each differential loop at dc and hold the summing
* nodes' common mode at vcm, as after the reset phase. A plain resistor across the
* integrating capacitor would let the input common mode follow the output and can
* latch both at the rail. The aids act below 10 kHz, far under the lowest crossover.
.subckt sum_aid out_p out_n sum_a sum_b vcm
efollow_a follow_a vcm out_p out_n 0.5
efollow_b follow_b vcm out_n out_p 0.5
rfollow_a follow_a sum_a 100Meg
rfollow_b follow_b sum_b 100Meg
.ends sum_aid

* Phase network
* Both integrators, the flash, the ladder and the bias block, with every phase line
* held at a rail through 100 ohm. With hold=1 the integrators are in phase 1, otherwise
* in phase 2. INT2's OTA outputs and feedback side are ports, so the probe goes between them.
.subckt network w_out_p w_out_n w_p w_n vdd hold=1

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
rstrobe 0 strobe 100
rclear 0 clear 100
rclear_b vdd clear_b 100

* Hold the DAC
* Each element pair sits on the same reference on both sides, so the network stays
* symmetric and a differential and a common-mode excitation can share one run.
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
xint1 inp inn x2p x2n x1_p x1_n x1_p x1_n vrp vrn vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd 0 b1 int1
xint2 inp inn x1_p x1_n x2p x2n w_out_p w_out_n w_p w_n vrp2 vrn2 vcm tp2
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd 0 b2 int2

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
xaid_sum1 x1_p x1_n xint1.suma xint1.sumb vcm sum_aid
xaid_sum2 w_p w_n xint2.suma xint2.sumb vcm sum_aid
xaid1 x1_p x1_n xint1.xota.ctrl vcm xint1.xota.nbias ctrl_aid
xaid2 w_p w_n xint2.xota.ctrl vcm xint2.xota.nbias ctrl_aid

.ends network

* Supply
vsupply vdd 0 {vdd}

* Phase networks
xhold out_p_hold out_n_hold fb_p_hold fb_n_hold vdd network hold=1
xprobe_hold out_p_hold out_n_hold fb_p_hold fb_n_hold loop_probe
xintegrate out_p_integrate out_n_integrate fb_p_integrate fb_n_integrate vdd network hold=0
xprobe_integrate out_p_integrate out_n_integrate fb_p_integrate fb_n_integrate loop_probe

* Open-loop gain
* The same OTA alone, loaded by about its hold-phase load. A slow bench servo sets the
* differential output for each swing point, then a 10 Hz ac input measures the gain.
* The servo is a unity-gain loop at dc and has no gain left at 10 Hz. Each probe run sets its own swing point.
.param swing=0
vsupply_gain vdd_gain 0 {vdd}
ibias_gain bias_gain 0 dc 20u
vcm_gain vcm_gain 0 {vdd/2}
vclock_on clock_on 0 {vdd}
rclock_on clock_on clock_on_gain 100
rclock_off 0 clock_off_gain 100
xota_gain in_p_gain in_n_gain out_p_gain out_n_gain out_p_gain out_n_gain vcm_gain
+ clock_on_gain clock_off_gain clock_off_gain clock_on_gain vdd_gain 0 bias_gain ota fingers=18
xc_load_p_gain out_p_gain 0 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xc_load_n_gain out_n_gain 0 sky130_fd_pr__cap_mim_m3_1 w=14.14 l=14.14
xaid_gain out_p_gain out_n_gain xota_gain.ctrl vcm_gain xota_gain.nbias ctrl_aid
vswing swing_target 0 {swing}
eservo servo_error 0 swing_target 0 1
eservo_feedback servo_error servo_sense out_p_gain out_n_gain 1
rservo servo_sense servo 1e9
cservo servo 0 1
vgain_ac gain_input servo dc 0 ac 1
ein_p in_p_gain vcm_gain gain_input 0 0.5
ein_n in_n_gain vcm_gain gain_input 0 -0.5

.control
set num_threads=1

* Check the operating point
echo "operating point with the phases held"
op
let power_mw = -i(vsupply_gain) * v(vdd_gain) * 1000
let cm_hold_mv = 1000 * ((v(fb_p_hold) + v(fb_n_hold)) / 2 - v(xhold.vcm))
let cm_integrate_mv = 1000 * ((v(fb_p_integrate) + v(fb_n_integrate)) / 2 - v(xintegrate.vcm))
let first_hold = v(xhold.xint2.xota.first_p)
echo "output common mode from vcm: hold $&cm_hold_mv mV, integrate $&cm_integrate_mv mV"
echo "first-stage output in the hold network: $&first_hold V"
echo "power_mw = $&power_mw"

* Run the probe excitations
* The circuit is symmetric, so a differential and a common-mode excitation can share
* one run. Run 1 drives the differential voltage and the common-mode current, run 2
* the differential current and the common-mode voltage. Each run also reads the
* open-loop gain at one swing point, and run 3 adds the middle of the swing.
foreach run 1 2 3
  let vp = 0
  let vn = 0
  let ip = 0
  let in = 0
  if $run = 1
    let vp = 1
    let vn = -1
    let ip = 1
    let in = 1
    alter vswing dc = -0.8
  end
  if $run = 2
    let vp = 1
    let vn = 1
    let ip = 1
    let in = -1
    alter vswing dc = 0.8
  end
  if $run = 3
    alter vswing dc = 0
  end
  alter @v.xprobe_hold.vprobe_p[acmag] = $&vp
  alter @v.xprobe_hold.vprobe_n[acmag] = $&vn
  alter @i.xprobe_hold.iprobe_p[acmag] = $&ip
  alter @i.xprobe_hold.iprobe_n[acmag] = $&in
  alter @v.xprobe_integrate.vprobe_p[acmag] = $&vp
  alter @v.xprobe_integrate.vprobe_n[acmag] = $&vn
  alter @i.xprobe_integrate.iprobe_p[acmag] = $&ip
  alter @i.xprobe_integrate.iprobe_n[acmag] = $&in
  echo "probe run $run of 3"
  ac dec 20 10 10g
end

* Combine the runs by Tian's formula
* Each mode is reduced to its half circuit, so the voltage and current are the
* half difference (differential) or the mean (common mode) of the two sides.
let v1 = (ac1.v(fb_p_hold) - ac1.v(fb_n_hold)) / 2
let i1 = (ac1.i(v.xprobe_hold.vprobe_p) - ac1.i(v.xprobe_hold.vprobe_n)) / 2
let v2 = (ac2.v(fb_p_hold) - ac2.v(fb_n_hold)) / 2
let i2 = (ac2.i(v.xprobe_hold.vprobe_p) - ac2.i(v.xprobe_hold.vprobe_n)) / 2
let loop_differential_hold = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac2.v(fb_p_hold) + ac2.v(fb_n_hold)) / 2
let i1 = (ac2.i(v.xprobe_hold.vprobe_p) + ac2.i(v.xprobe_hold.vprobe_n)) / 2
let v2 = (ac1.v(fb_p_hold) + ac1.v(fb_n_hold)) / 2
let i2 = (ac1.i(v.xprobe_hold.vprobe_p) + ac1.i(v.xprobe_hold.vprobe_n)) / 2
let loop_common_hold = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac1.v(fb_p_integrate) - ac1.v(fb_n_integrate)) / 2
let i1 = (ac1.i(v.xprobe_integrate.vprobe_p) - ac1.i(v.xprobe_integrate.vprobe_n)) / 2
let v2 = (ac2.v(fb_p_integrate) - ac2.v(fb_n_integrate)) / 2
let i2 = (ac2.i(v.xprobe_integrate.vprobe_p) - ac2.i(v.xprobe_integrate.vprobe_n)) / 2
let loop_differential_integrate = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))
let v1 = (ac2.v(fb_p_integrate) + ac2.v(fb_n_integrate)) / 2
let i1 = (ac2.i(v.xprobe_integrate.vprobe_p) + ac2.i(v.xprobe_integrate.vprobe_n)) / 2
let v2 = (ac1.v(fb_p_integrate) + ac1.v(fb_n_integrate)) / 2
let i2 = (ac1.i(v.xprobe_integrate.vprobe_p) + ac1.i(v.xprobe_integrate.vprobe_n)) / 2
let loop_common_integrate = -1 / (1 - 1 / (2 * (i1 * v2 - v1 * i2) + v1 + i2))

* Find each crossover and its phase margin
* The margin is read where the loop gain magnitude first falls through 1 above 1 MHz,
* clear of the dc aids.
let frequencies = real(ac3.frequency)
let points = length(frequencies)
foreach loop differential_hold differential_integrate common_hold common_integrate
  let magnitude = abs(loop_$loop)
  let phase = 180 / pi * cph(loop_$loop)
  let k = 1
  let found = 0
  while frequencies[k] < 1e6
    let k = k + 1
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
    echo "no crossover in the $loop loop"
    let crossover_$loop = 0
    let margin_$loop = 0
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

* Read the open-loop gain at 10 Hz
* The swing is differential, so 0.8 V places each output 0.4 V from VCM.
let gain_negative = 20 * log10(abs(ac1.v(out_p_gain)[0] - ac1.v(out_n_gain)[0]))
let gain_positive = 20 * log10(abs(ac2.v(out_p_gain)[0] - ac2.v(out_n_gain)[0]))
let gain_middle = 20 * log10(abs(ac3.v(out_p_gain)[0] - ac3.v(out_n_gain)[0]))
echo "open-loop gain: $&gain_negative dB at -0.8 V, $&gain_middle dB at 0 V, $&gain_positive dB at 0.8 V differential"
let a0_db = min(gain_negative, min(gain_positive, gain_middle))
echo "a0_db = $&a0_db"
.endc

.end
