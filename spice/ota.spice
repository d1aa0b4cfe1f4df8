* Integrator OTA

.subckt ota inp inn outp outn senp senn vcm p1 p1_b p2 p2_b clear clear_b vdd vss bias ctrl fingers=18 zero_length=4.87 control_size=14

* Reference diode
* The bias pin sinks 20 uA, and every current below is a multiple of it.
* Wide enough for about 0.2 V of overdrive
xmp_bias bias bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.8
+ ad=3.48 as=3.48 pd=24.58 ps=24.58

* NMOS unit gate
* One unit of 20 uA
xmp_nbias nbias bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.8
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* The unit NMOS, 0.5 um long like the tail and sinks
xmn_nbias nbias nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* NMOS cascode gate
* One unit
xmp_casn casn bias vdd vdd sky130_fd_pr__pfet_01v8 w=12 l=0.8
+ ad=3.48 as=3.48 pd=24.58 ps=24.58
* Stand on the tail, so the input drains sit about 0.25 V above it at every corner and
* follow it when the summing nodes move. Its 20 uA returns through the tail.
xmn_casn casn casn tail vss sky130_fd_pr__nfet_01v8_lvt w=0.7 l=1
+ ad=0.203 as=0.203 pd=1.98 ps=1.98

* PMOS cascode gate
* One unit
xmn_casp casp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* Wide enough that the cascodes keep 0.3 V at ss_hot, where the first-stage outputs sit
* highest, while the loads keep 0.2 V at ss_cold
xmp_casp casp casp vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=1
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* Tail
* 14 units, 280 uA
xmn_tail tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=14
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* First stage, inp side
* lvt for headroom above the tail at VCM, moderate inversion for gm near 1.5 mS
xm_input_p drain_p inp tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 5 uA, so a first stage whose input pair is cut off still pulls its output down
xm_start_p drain_p nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt for headroom above the input drains
xm_casn_p first_p casn drain_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt and wide for headroom under the loads, 1 um long for gain
xm_casp_p first_p casp load_p vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=20
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mirror of the common-mode amplifier, the whole load, so a starved tail starves it too
xm_load_p load_p cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* First stage, inn side
* lvt for headroom above the tail at VCM, moderate inversion for gm near 1.5 mS
xm_input_n drain_n inn tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=8
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* About 5 uA, so a first stage whose input pair is cut off still pulls its output down
xm_start_n drain_n nbias vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.5
+ ad=0.145 as=0.145 pd=1.58 ps=1.58
* lvt for headroom above the input drains
xm_casn_n first_n casn drain_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* lvt and wide for headroom under the loads, 1 um long for gain
xm_casp_n first_n casp load_n vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=1 m=20
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* Mirror of the common-mode amplifier, the whole load, so a starved tail starves it too
xm_load_n load_n cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=8
+ ad=2.32 as=2.32 pd=16.58 ps=16.58

* Second stage, outp
* 20 uA a finger, lvt so the first-stage outputs sit near 1 V
xm_drive_p outp first_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 m={fingers}
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
* 20 uA a unit
xm_sink_p outp nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m={fingers}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensate outp
xr_zero_p first_p zero_p vss sky130_fd_pr__res_high_po w=1.41 l={zero_length}
xc_miller_p zero_p outp sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* Second stage, outn
* 20 uA a finger, lvt so the first-stage outputs sit near 1 V
xm_drive_n outn first_n vdd vdd sky130_fd_pr__pfet_01v8_lvt w=3.5 l=0.35 m={fingers}
+ ad=1.015 as=1.015 pd=7.58 ps=7.58
* 20 uA a unit
xm_sink_n outn nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m={fingers}
+ ad=0.58 as=0.58 pd=4.58 ps=4.58

* Compensate outn
xr_zero_n first_n zero_n vss sky130_fd_pr__res_high_po w=1.41 l={zero_length}
xc_miller_n zero_n outn sky130_fd_pr__cap_mim_m3_1 w=12.25 l=12.25

* Common-mode amplifier
* A pair compares ctrl, the sensed output common mode, with vcm. A rise of ctrl raises
* the load current of both first-stage sides, which lowers the output common mode,
* because the second stage inverts. The loads are nothing but this mirror, so when a
* low summing node starves the tail, the output common mode falls, ctrl falls and the
* loads let go as well.
* 7 units, 140 uA, so each side carries 70 uA when ctrl sits at vcm
xmn_cm_tail cm_tail nbias vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 m=7
+ ad=0.58 as=0.58 pd=4.58 ps=4.58
* lvt and wide, for headroom above the tail at vcm and about 1.5 mS
xmn_cm_sense cmfb ctrl cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* The reference side needs no load
xmn_cm_reference vdd vcm cm_tail vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.5 m=4
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
* Half of each load, so the loads carry twice the sense current
xmp_cmfb cmfb cmfb vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.35 m=4
+ ad=2.32 as=2.32 pd=16.58 ps=16.58
* Divide the sensed common mode, so the common-mode crossover sits near 60 MHz at tt.
* Each integrator sets the size for its own second stage.
xc_ctrl ctrl vss sky130_fd_pr__cap_mim_m3_1 w={control_size} l={control_size}

* Common-mode sense in clear
* Clear adds a resistive sense from both outputs to ctrl, so the common-mode loop is
* closed at dc in the operating point and during clear, and ctrl never floats.
xs_clear_p senp clear ctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_clear_p_b senp clear_b ctrl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
+ ad=0.87 as=0.87 pd=6.58 ps=6.58
xs_clear_n senn clear ctrl vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_clear_n_b senn clear_b ctrl vdd sky130_fd_pr__pfet_01v8_lvt w=3 l=0.35
+ ad=0.87 as=0.87 pd=6.58 ps=6.58

* Sense capacitor pairs
* One pair senses while the other is emptied to vcm on both plates, so each phase starts
* from a full refresh and ctrl follows the output common mode. Each switch charges 100 fF
* well within a phase. Both sensing switches are transmission gates with a 4 um NMOS,
* because ctrl sits near vcm, where body effect leaves a lone NMOS near 50 kohm at
* ss_cold, which put a pole near 40 MHz into the common-mode loop.
* Pair A, senp, senses in p1
xc_sense_a_p a_top_p a_bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs_a_out_p_n senp p1 a_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_a_out_p_p senp p1_b a_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_a_vcm_p vcm p2 a_top_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_a_ctrl_p a_bottom_p p1 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_a_ctrl_p_b a_bottom_p p1_b ctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_a_empty_p a_bottom_p p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pair A, senn, senses in p1
xc_sense_a_n a_top_n a_bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs_a_out_n_n senn p1 a_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_a_out_n_p senn p1_b a_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_a_vcm_n vcm p2 a_top_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_a_ctrl_n a_bottom_n p1 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_a_ctrl_n_b a_bottom_n p1_b ctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_a_empty_n a_bottom_n p2 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pair B, senp, senses in p2
xc_sense_b_p b_top_p b_bottom_p sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs_b_out_p_n senp p2 b_top_p vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_b_out_p_p senp p2_b b_top_p vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_b_vcm_p vcm p1 b_top_p vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_b_ctrl_p b_bottom_p p2 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_b_ctrl_p_b b_bottom_p p2_b ctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_b_empty_p b_bottom_p p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Pair B, senn, senses in p2
xc_sense_b_n b_top_n b_bottom_n sky130_fd_pr__cap_mim_m3_1 w=7.07 l=7.07
xs_b_out_n_n senn p2 b_top_n vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_b_out_n_p senn p2_b b_top_n vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_b_vcm_n vcm p1 b_top_n vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15
+ ad=0.29 as=0.29 pd=2.58 ps=2.58
xs_b_ctrl_n b_bottom_n p2 ctrl vss sky130_fd_pr__nfet_01v8_lvt w=4 l=0.15
+ ad=1.16 as=1.16 pd=8.58 ps=8.58
xs_b_ctrl_n_b b_bottom_n p2_b ctrl vdd sky130_fd_pr__pfet_01v8_lvt w=6 l=0.35
+ ad=1.74 as=1.74 pd=12.58 ps=12.58
xs_b_empty_n b_bottom_n p1 vcm vss sky130_fd_pr__nfet_01v8_lvt w=0.5 l=0.15
+ ad=0.145 as=0.145 pd=1.58 ps=1.58

* Bias bypass
* Bypass the bias nets, because the output common mode reaches them through the
* gate-drain capacitance of the sinks and loads and returns through the tail and sinks.
* Without these capacitors the common-mode margin at ss_cold is about 12 degrees lower.
xc_bypass_bias bias vdd sky130_fd_pr__cap_mim_m3_1 w=22 l=22
xc_bypass_nbias nbias vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22
* The cascode gate stands on the tail, so its capacitor goes to the tail as well and the
* gate follows the tail at every frequency.
xc_bypass_casn casn tail sky130_fd_pr__cap_mim_m3_1 w=15 l=15
xc_bypass_casp casp vdd sky130_fd_pr__cap_mim_m3_1 w=15 l=15

.ends ota
