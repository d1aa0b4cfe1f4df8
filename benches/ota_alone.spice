* Amplifier alone, for the loop and model benches

* Common-mode control dc aid
* The sense capacitors leave ctrl with no dc path once clear is low. Their refresh
* makes ctrl follow the output common mode, and a 10 Mohm path from each sensed
* output gives the operating point the same loop. It lies a decade below the lowest
* frequency that matters.
.subckt ctrl_aid sense_p sense_n ctrl
raid_p sense_p ctrl 10Meg
raid_n sense_n ctrl 10Meg
.ends ctrl_aid

* Amplifier alone
* The same amplifier in phase 1 with its hold-phase load. The summing-node level is
* set from vcm. A slow bench servo sets the differential output to swing, and is a
* unity-gain loop at dc with no gain left at 10 Hz. The 10 Mohm control aid closes
* the common-mode loop at dc. The ac sources are switched on by the instance, which
* also sets the amplifier's parameters and its load.
.subckt alone vdd vcm level=0 swing=0 gain_ac=0 level_ac=0 common_ac=0
+ fingers=18 zero_length=4.87 control_size=14 load_side=14.14
ibias bias 0 dc 20u
rclock_on vdd clock_on 100
rclock_off 0 clock_off 100
vlevel sum vcm dc {level} ac {level_ac}
xota in_p in_n out_p out_n out_p out_n vcm
+ clock_on clock_off clock_off clock_on clock_off clock_on vdd 0 bias ctrl ota fingers={fingers} zero_length={zero_length} control_size={control_size}
xc_load_p out_p 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
xc_load_n out_n 0 sky130_fd_pr__cap_mim_m3_1 w={load_side} l={load_side}
xaid out_p out_n ctrl ctrl_aid
icommon_p 0 out_p dc 0 ac {common_ac}
icommon_n 0 out_n dc 0 ac {common_ac}
vswing swing_target 0 {swing}
eservo servo_error 0 swing_target 0 1
eservo_feedback servo_error servo_sense out_p out_n 1
rservo servo_sense servo 1e9
cservo servo 0 1
vgain_ac gain_input servo dc 0 ac {gain_ac}
ein_p in_p sum gain_input 0 0.5
ein_n in_n sum gain_input 0 -0.5
.ends alone
