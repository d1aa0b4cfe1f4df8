ladder with a switched DAC load
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/ladder.spice

.param vdd=1.8
.param period=62.5n

* Supply and ladder
vsupply vdd 0 {vdd}
xladder vdd 0 vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder

* Drive phases with real edges
* Phase 1 and phase 2 are 28 ns wide with 3.25 ns gaps, as from the phase generator.
vphase1 phase1_source 0 pulse(0 {vdd} 0.5n 0.2n 0.2n 27.8n {period})
vphase2 phase2_source 0 pulse(0 {vdd} 31.75n 0.2n 0.2n 27.8n {period})
vphase1b phase1b_source 0 pulse({vdd} 0 0.5n 0.2n 0.2n 27.8n {period})
vphase2b phase2b_source 0 pulse({vdd} 0 31.75n 0.2n 0.2n 27.8n {period})
rphase1 phase1_source phase1 200
rphase2 phase2_source phase2 200
rphase1b phase1b_source phase1b 200
rphase2b phase2b_source phase2b 200

* Hold the far plates at the integrator virtual ground
vground virtual_ground 0 0.9

* Switch INT1 DAC capacitors
* Every phase 2 one 0.7 pF capacitor goes from vcm to vrp and one from vcm to vrn, which is the code-independent DAC load.
* Each switch stands for the seven element switches in parallel, so the capacitor settles in well under 1 ns.
xcdacp dacp virtual_ground sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xcdacn dacn virtual_ground sky130_fd_pr__cap_mim_m3_1 w=18.6 l=18.6
xsp1n dacp phase1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsp1p dacp phase1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsp2n dacp phase2 vrp 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsp2p dacp phase2b vrp vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn1n dacn phase1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn1p dacn phase1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58
xsn2n dacn phase2 vrn 0 sky130_fd_pr__nfet_01v8_lvt w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsn2p dacn phase2b vrn vdd sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58

* Switch INT2 DAC capacitors
xcdacp2 dacp2 virtual_ground sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xcdacn2 dacn2 virtual_ground sky130_fd_pr__cap_mim_m3_1 w=13.1 l=13.1
xsq1n dacp2 phase1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsq1p dacp2 phase1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsq2n dacp2 phase2 vrp2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsq2p dacp2 phase2b vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsr1n dacn2 phase1 vcm 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsr1p dacn2 phase1b vcm vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58
xsr2n dacn2 phase2 vrn2 0 sky130_fd_pr__nfet_01v8_lvt w=5 l=0.15 ad=1.45 as=1.45 pd=10.58 ps=10.58
xsr2p dacn2 phase2b vrn2 vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 ad=2.9 as=2.9 pd=20.58 ps=20.58

* Load taps with comparator inputs
* Two comparators put about 45 fF of input and dummy gate on each threshold tap.
ctp3 tp3 0 45f
ctp2 tp2 0 45f
ctp1 tp1 0 45f
ctn1 tn1 0 45f
ctn2 tn2 0 45f
ctn3 tn3 0 45f
cvcm vcm 0 45f

.control
set num_threads=1
save v(vdd) v(vrp) v(vrn) v(vcm) v(tp3) v(tp2) v(tp1) v(tn1) v(tn2) v(tn3) i(vsupply)
echo "ladder: 12 clocks of DAC switching"
tran 0.05n 750n 0 0.1n

* Pick the last clock
* Take the reference error against the span just before the phase 2 edge, and read the taps 0.5 ns before
* phase 2 ends, where the comparators are strobed, so that the switch turn-off does not enter the tap error.
let edge = 11 * 62.5e-9 + 31.85e-9
let before = edge - 0.5e-9
let after = edge + 25e-9
let strobe = edge + 27.5e-9
meas tran supply_current avg i(vsupply) from=687.5e-9 to=750e-9
meas tran supply find v(vdd) at=700e-9
meas tran vrp_before find v(vrp) at=$&before
meas tran vrn_before find v(vrn) at=$&before
meas tran vrp_after find v(vrp) at=$&after
meas tran vrn_after find v(vrn) at=$&after
let span_before = vrp_before - vrn_before
let span_after = vrp_after - vrn_after

* Compare threshold taps with their ratios
meas tran vtp3 find v(tp3) at=$&strobe
meas tran vtp2 find v(tp2) at=$&strobe
meas tran vtp1 find v(tp1) at=$&strobe
meas tran vtn1 find v(tn1) at=$&strobe
meas tran vtn2 find v(tn2) at=$&strobe
meas tran vtn3 find v(tn3) at=$&strobe
let span_ideal = supply * 26 / 72
let tap_errors = vector(6)
let tap_errors[0] = abs(vtp3 - supply * 48 / 72)
let tap_errors[1] = abs(vtp2 - supply * 44 / 72)
let tap_errors[2] = abs(vtp1 - supply * 40 / 72)
let tap_errors[3] = abs(vtn1 - supply * 32 / 72)
let tap_errors[4] = abs(vtn2 - supply * 28 / 72)
let tap_errors[5] = abs(vtn3 - supply * 24 / 72)
let tap_error_pct = 100 * vecmax(tap_errors) / span_ideal
let ref_error_pct = 100 * abs(span_after - span_before) / span_before
let power_mw = -1e3 * supply * supply_current
let span_v = span_before
echo "span_v = $&span_v"
echo "tap_error_pct = $&tap_error_pct"
echo "ref_error_pct = $&ref_error_pct"
echo "power_mw = $&power_mw"
.endc
.end
