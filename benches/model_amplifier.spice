* Amplifier gain and bandwidth for the model

* The including deck loads the corner's models and the ota cell.
* Each copy is the amplifier of ota_loop's amplifier-alone bench: the summing nodes at
* the top-plate level, a slow servo holding the differential output at its swing, and
* the 10 Mohm aid closing the common-mode loop at dc.

* Common-mode control dc aid
.subckt model_ctrl_aid sense_p sense_n ctrl
raid_p sense_p ctrl 10Meg
raid_n sense_n ctrl 10Meg
.ends model_ctrl_aid

* Amplifier alone
.subckt model_alone vdd vcm swing=0 fingers=18 zero_length=4.87 control_size=14 load_side=14.14
ibias bias 0 dc 20u
rclock_on vdd clock_on 100
rclock_off 0 clock_off 100
vlevel sum vcm dc {0.1*vdd/1.8}
xota in_p in_n out_p out_n out_p out_n vcm
+ clock_on clock_off clock_off clock_on clock_off clock_on vdd 0 bias ctrl ota
+ fingers={fingers} zero_length={zero_length} control_size={control_size}
xc_load_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
xc_load_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
xaid out_p out_n ctrl model_ctrl_aid
vswing swing_target 0 {swing}
eservo servo_error 0 swing_target 0 1
eservo_feedback servo_error servo_sense out_p out_n 1
rservo servo_sense servo 1e9
cservo servo 0 1
vgain_ac gain_input servo dc 0 ac 1
ein_p in_p sum gain_input 0 0.5
ein_n in_n sum gain_input 0 -0.5
.ends model_alone

* Supply
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* First amplifier, as in int1, with 0.9 pF a side
xfirst_negative vdd vcm model_alone swing=-0.8 fingers=48 control_size=12 load_side=21.06
xfirst_middle vdd vcm model_alone swing=0 fingers=48 control_size=12 load_side=21.06
xfirst_positive vdd vcm model_alone swing=0.8 fingers=48 control_size=12 load_side=21.06

* Second amplifier, as in int2, with 0.4 pF a side
xsecond_negative vdd vcm model_alone swing=-0.8 fingers=18 control_size=18 load_side=14.14
xsecond_middle vdd vcm model_alone swing=0 fingers=18 control_size=18 load_side=14.14
xsecond_positive vdd vcm model_alone swing=0.8 fingers=18 control_size=18 load_side=14.14

.control
set num_threads=1

* Stop on an operating point that needs the transient fallback
optran 1 1 1 0 10u 0
echo "model_amplifier: operating point"
op
echo "model_amplifier: ac from 10 Hz to 3 GHz"
ac dec 10 10 3g

* Read the gain at 10 Hz
foreach amplifier first second
  let gain_negative = abs(v(x{$amplifier}_negative.out_p)[0] - v(x{$amplifier}_negative.out_n)[0])
  let gain_middle = abs(v(x{$amplifier}_middle.out_p)[0] - v(x{$amplifier}_middle.out_n)[0])
  let gain_positive = abs(v(x{$amplifier}_positive.out_p)[0] - v(x{$amplifier}_positive.out_n)[0])
  let {$amplifier}_dc_gain = min(gain_negative, min(gain_middle, gain_positive))
end

* Find the unity-gain frequency at the middle swing
let frequencies = real(frequency)
foreach amplifier first second
  let magnitude = abs(v(x{$amplifier}_middle.out_p) - v(x{$amplifier}_middle.out_n))
  let k = 1
  let found = 0
  while k < length(frequencies)
    if found = 0
      if magnitude[k] < 1
        let fraction = ln(magnitude[k-1]) / (ln(magnitude[k-1]) - ln(magnitude[k]))
        let {$amplifier}_unity_hz = frequencies[k-1] * exp(fraction * ln(frequencies[k] / frequencies[k-1]))
        let found = 1
      end
    end
    let k = k + 1
  end
  if found = 0
    echo "model_amplifier: the $amplifier amplifier has no unity-gain frequency below 3 GHz"
    quit 1
  end
end

echo "first_dc_gain = $&first_dc_gain"
echo "second_dc_gain = $&second_dc_gain"
echo "first_unity_hz = $&first_unity_hz"
echo "second_unity_hz = $&second_unity_hz"
quit 0
.endc
