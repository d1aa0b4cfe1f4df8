* Amplifier in its integrating phase, for the noise and model benches

* The amplifier of ota_loop's amplifier-alone copy, with its bias, held phases and
* loads, closed by the phase 2 network: C_I of 8 units from each output to its summing
* node, the input branch of 8 units from the input source, and the other sampled units
* to vcm (35 in the first integrator, 10 in the second). The units use m, which shares
* one mismatch draw, because the network gives noise and gain, not ratios.
* The input is an ideal source without series resistance, because the noise of the
* source and of the switches is the kT/C term that the model counts on its own.
* The aids are conductances that make no noise. The summing-node aid closes each
* differential loop at dc and holds the summing nodes' common mode at the top-plate
* level, 0.1 V above vcm. It acts below 1 kHz, and the sweeps start at 10 kHz. The
* control aid closes the common-mode loop at dc and moves the common mode alone.
.subckt integrating vdd vcm input out_p out_n sum_p sum_n state fingers=18 control_size=14
+ load_side=14.14 sampled=10
ibias bias 0 dc 20u
rclock_on vdd clock_on 100
rclock_off 0 clock_off 100
xota sum_n sum_p out_p out_n out_p out_n vcm
+ clock_off clock_on clock_on clock_off clock_off clock_on vdd 0 bias ctrl ota
+ fingers={fingers} zero_length=4.87 control_size={control_size}

* Phase 2 network
xci_p sum_p out_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
xci_n sum_n out_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
xcu_p sum_p in_p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
xcu_n sum_n in_n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m=8
xcs_p sum_p vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m={sampled}
xcs_n sum_n vcm sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85 m={sampled}
xc_load_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
xc_load_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
ein_p in_p vcm input 0 0.5
ein_n in_n vcm input 0 -0.5

* Dc aids
vlevel level vcm dc {0.1*vdd/1.8}
efollow_p follow_p level out_p out_n 0.5
efollow_n follow_n level out_n out_p 0.5
gfollow_p follow_p sum_p follow_p sum_p 10n
gfollow_n follow_n sum_n follow_n sum_n 10n
gcontrol_p out_p ctrl out_p ctrl 0.1u
gcontrol_n out_n ctrl out_n ctrl 0.1u

* Voltage across C_I
* The differential voltage across the integrating capacitors is the charge that the
* integrator keeps when phase 2 ends.
estate_p state_p 0 out_p sum_p 1
estate state state_p out_n sum_n -1
.ends integrating
