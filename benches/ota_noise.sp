* ota_noise: amplifier noise in the integrating phase

* The figures are estimates. ngspice has no periodic noise analysis and its devices are
* silent in transient, so each amplifier is held in one continuous-time network that
* stands for its integrating phase, and .noise gives the small-signal noise there. The
* switched circuit samples that noise at the end of phase 2, and the bench treats the
* sample as white noise folded into the first Nyquist band. The hold phase and the
* switches' own noise are left out, the switches' because they belong to kT/C.

* Integrating phase
* The amplifier of ota_loop's amplifier-alone copy closed by the phase 2 network
.include benches/ota_integrating.spice

* Supply, common mode and corner temperature
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}
btemperature temperature 0 v = temper
rtemperature temperature 0 1meg

* First amplifier, as in int1, 0.9 pF a side
vin_first input_first 0 dc 0 ac 1
xfirst vdd vcm input_first out_p_first out_n_first sum_p_first sum_n_first state_first
+ integrating fingers=48 control_size=12 load_side=21.06 sampled=35

* Second amplifier, as in int2, 0.4 pF a side
vin_second input_second 0 dc 0 ac 1
xsecond vdd vcm input_second out_p_second out_n_second sum_p_second sum_n_second state_second
+ integrating fingers=18 control_size=18 load_side=14.14 sampled=10

* Input-branch capacitance, 8 units, for kT/C
xunits units 0 sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
vunits units 0 dc 0 ac 1

* Noise power gain to the output at the notch
* With the integrator errors e1 and e2 added to the state equations, the output is
* V = z^-1 U + (z^-1 + z^-2) E1 - z^-2 E2 + NTF Q. At the notch |1 + z^-1|^2 =
* 2 + 2 cos(2 pi f0 / fs) = 3/8, so the first integrator's error reaches the input with
* a power gain of 3/8 and the second's with 1.
.csparam first_power_gain = 0.375
.csparam second_power_gain = 1

.control
set num_threads=1
* Solve with Sparse, because KLU breaks .noise
option sparse

* Check the operating point
* A zero step turns the transient fallback off, so an operating point that gmin and
* source stepping cannot reach stops the run.
optran 1 1 1 0 10u 0
echo "ota_noise: operating point"
op
let temperature_k = v(temperature) + 273.15
let supply = v(vdd)
foreach amplifier first second
  let common_mv = 1000 * ((v(out_p_{$amplifier}) + v(out_n_{$amplifier})) / 2 - v(vcm))
  let differential_mv = 1000 * (v(out_p_{$amplifier}) - v(out_n_{$amplifier}))
  echo "ota_noise: $amplifier amplifier output $&differential_mv mV differential, common mode $&common_mv mV from vcm"
  if abs(differential_mv) > 10
    echo "ota_noise: the $amplifier amplifier's output is not balanced"
    quit 1
  end
end

* Read the feedback factor and the unit capacitance at 10 MHz
* Charge balance at the summing nodes gives beta = v_sum / (v_out + v_in) while C_I
* equals the input branch. At 10 MHz the dc aids carry 0.02% of the current through
* C_I.
echo "ota_noise: ac at 10 MHz"
ac lin 1 10meg 10meg
let unit_capacitance = abs(i(vunits)) / (2 * pi * 10e6) / 8
foreach amplifier first second
  let sum = v(sum_p_{$amplifier}) - v(sum_n_{$amplifier})
  let output = v(out_p_{$amplifier}) - v(out_n_{$amplifier})
  let input = v(input_{$amplifier})
  let feedback = abs(sum / (output + input))
  echo "{$amplifier}_feedback = $&feedback"
end

* Full scale and kT/C
* Full scale is 0.7 V differential peak at 1.8 V, in proportion to the supply. One
* path of 8 units samples 4kT/C a clock, which folds into the band as 4kT/C / OSR.
let full_scale_power = (0.7 * op1.supply / 1.8)^2 / 2
let ktc_path_dbfs = 10 * log10(4 * boltz * op1.temperature_k / (8 * unit_capacitance) / 50 / full_scale_power)

* Sweep the noise of each amplifier
set amplifiers_power = 0
foreach amplifier first second
  echo "ota_noise: $amplifier amplifier output noise, 10 kHz to 10 GHz"
  noise v(out_p_{$amplifier},out_n_{$amplifier}) vin_{$amplifier} dec 20 10k 10g 1
  let output_uv = 1e6 * onoise_total

  * Check that the compensation resistors make noise
  * A resistor that the kit models without noise would leave the estimate low.
  let resistor_power = 0
  foreach side p n
    foreach part rbody rhead
      let resistor_power = resistor_power + onoise_total_r.x{$amplifier}.xota.xr_zero_{$side}.{$part}^2
    end
  end
  let resistor_share = 100 * resistor_power / onoise_total^2
  echo "ota_noise: $amplifier amplifier compensation resistors $&resistor_share% of the output noise power"
  if resistor_power <= 0
    echo "ota_noise: the compensation resistors of the $amplifier amplifier make no noise"
    quit 1
  end
  set output_uv = "$&output_uv"

  * Print the input-referred density
  * The sweep has 20 points a decade from 10 kHz, so points 20, 40, 60 and 80 fall
  * on 100 kHz, 1 MHz, 10 MHz and 100 MHz.
  setplot previous
  foreach point 20 40 60 80
    let frequency_mhz = frequency[$point] / 1e6
    let density = 1e9 * inoise_spectrum[$point]
    echo "ota_noise: $amplifier amplifier input-referred density $&density nV/rtHz at $&frequency_mhz MHz"
  end

  echo "ota_noise: $amplifier amplifier voltage across C_I, 10 kHz to 10 GHz"
  noise v(state_{$amplifier}) vin_{$amplifier} dec 20 10k 10g
  set state_rms = "$&onoise_total"

  * Sum the density over the aliases of the notch
  * A sample of noise with one-sided density S(f) holds, at f0, the sum of S over
  * f0 + k fs and k fs - f0. 300 aliases reach 4.8 GHz, far above the loop bandwidth.
  echo "ota_noise: $amplifier amplifier voltage across C_I at f0 + k fs"
  noise v(state_{$amplifier}) vin_{$amplifier} lin 300 6.41515e6 4790.41515e6
  setplot previous
  let alias_power = mean(onoise_spectrum^2) * length(onoise_spectrum)
  let density = 1e9 * inoise_spectrum[0]
  echo "ota_noise: $amplifier amplifier input-referred density $&density nV/rtHz at f0"
  set alias_power = "$&alias_power"
  echo "ota_noise: $amplifier amplifier voltage across C_I at k fs - f0"
  noise v(state_{$amplifier}) vin_{$amplifier} lin 300 9.58485e6 4793.58485e6
  setplot previous
  let alias_power = $alias_power + mean(onoise_spectrum^2) * length(onoise_spectrum)

  * Estimate the in-band noise
  * The voltage across C_I is held when phase 2 ends and adds to the integrator's state
  * as the input does, because the input branch equals C_I. Its bandwidth is far above
  * fs/2, so the sample is taken as white noise of variance sigma^2 over 0 to fs/2, and
  * the 160 kHz band holds sigma^2 / OSR with OSR = 50. Referred to the input through
  * the power gain g, the in-band noise is g sigma^2 / 50 against (0.7 V)^2 / 2 at 1.8 V.
  * The alias sum is the same estimate without the white assumption, g S_alias 160 kHz.
  let state_uv = 1e6 * $state_rms
  let gain = {$amplifier}_power_gain
  let power = gain * ($state_rms)^2 / 50
  let noise_dbfs = 10 * log10(power / ac1.full_scale_power)
  let alias_dbfs = 10 * log10(gain * alias_power * 160e3 / ac1.full_scale_power)
  echo "ota_noise: $amplifier amplifier across C_I $&state_uv uV rms, power gain $&gain"
  echo "{$amplifier}_output_noise_uv = $output_uv"
  echo "{$amplifier}_noise_dbfs = $&noise_dbfs"
  echo "{$amplifier}_alias_dbfs = $&alias_dbfs"
  let power = power + $amplifiers_power
  set amplifiers_power = "$&power"
end

* Report both amplifiers together and kT/C of one path
let amplifiers_noise_dbfs = 10 * log10($amplifiers_power / ac1.full_scale_power)
let ktc_path_dbfs = ac1.ktc_path_dbfs
echo "amplifiers_noise_dbfs = $&amplifiers_noise_dbfs"
echo "ktc_path_dbfs = $&ktc_path_dbfs"
quit 0
.endc
.end
