* Amplifier noise and output range for the model

* The including deck loads the corner's models, the ota cell and
* benches/ota_integrating.spice. Each amplifier is held in its integrating-phase
* network, as in benches/ota_noise.sp. The noise across C_I is an estimate, because
* ngspice has no periodic noise analysis.

* Supply
vsupply vdd 0 {vdd}
vcm vcm 0 {vdd/2}

* Networks driven by a slow triangle
* The input runs from 0 to -2.4 V, up to +2.4 V and back to 0, so the output passes
* every level of its range once rising and once falling. The amplifier's input error
* holds a term in the output's slope, which changes sign between the two passes.
vin_first input_first 0 dc 0 ac 1 pwl(0 0 19u -2.4 57u 2.4 76u 0)
xfirst vdd vcm input_first out_p_first out_n_first sum_p_first sum_n_first state_first
+ integrating fingers=48 control_size=12 load_side=21.06 sampled=35
vin_second input_second 0 dc 0 ac 1 pwl(0 0 19u -2.4 57u 2.4 76u 0)
xsecond vdd vcm input_second out_p_second out_n_second sum_p_second sum_n_second state_second
+ integrating fingers=18 control_size=18 load_side=14.14 sampled=10

.control
set num_threads=1

* Solve with Sparse, because KLU breaks .noise
option sparse

* Stop on an operating point that needs the transient fallback
optran 1 1 1 0 10u 0
echo "model_integrating: operating point"
op

* Integrate the noise across C_I
foreach amplifier first second
  echo "model_integrating: $amplifier amplifier voltage across C_I, 10 kHz to 10 GHz"
  noise v(state_{$amplifier}) vin_{$amplifier} dec 10 10k 10g
  let noise_total = onoise_total
  if noise_total <= 0
    echo "model_integrating: no noise across the $amplifier amplifier's C_I"
    quit 1
  end
  set {$amplifier}_noise = "$&noise_total"
  setplot op1
end

* Sweep the output range
echo "model_integrating: triangle of 76 us"
tran 100n 76u
wrdata range.txt v(out_p_first)-v(out_n_first) v(sum_p_first)-v(sum_n_first) v(out_p_second)-v(out_n_second) v(sum_p_second)-v(sum_n_second)

echo "first_noise_v = $first_noise"
echo "second_noise_v = $second_noise"
quit 0
.endc
