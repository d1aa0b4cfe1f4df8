* Amplifier gain and bandwidth for the model

* The including deck loads the corner's models, the ota cell and benches/ota_alone.spice.
* Each copy is the amplifier of ota_loop's amplifier-alone bench: the summing nodes at
* the top-plate level, a slow servo holding the differential output at its swing, and
* the 10 Mohm aid closing the common-mode loop at dc.

* Supply
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* First amplifier, as in int1, with 0.9 pF a side
xfirst_negative vdd vcm alone level={0.1*vdd/1.8} swing=-0.8 gain_ac=1
+ fingers=48 control_size=12 load_side=21.06
xfirst_middle vdd vcm alone level={0.1*vdd/1.8} swing=0 gain_ac=1
+ fingers=48 control_size=12 load_side=21.06
xfirst_positive vdd vcm alone level={0.1*vdd/1.8} swing=0.8 gain_ac=1
+ fingers=48 control_size=12 load_side=21.06

* Second amplifier, as in int2, with 0.4 pF a side
xsecond_negative vdd vcm alone level={0.1*vdd/1.8} swing=-0.8 gain_ac=1
+ fingers=18 control_size=18 load_side=14.14
xsecond_middle vdd vcm alone level={0.1*vdd/1.8} swing=0 gain_ac=1
+ fingers=18 control_size=18 load_side=14.14
xsecond_positive vdd vcm alone level={0.1*vdd/1.8} swing=0.8 gain_ac=1
+ fingers=18 control_size=18 load_side=14.14

.control
set num_threads=1

* Stop on an operating point that needs the transient fallback
optran 1 1 1 0 10u 0
* Run ac alone, because it solves its own operating point
echo "model_amplifier: operating point and ac from 10 Hz to 3 GHz"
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
