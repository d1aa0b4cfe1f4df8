strongarm decision time at 5 mV overdrive
.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/strongarm.spice

.param vdd=1.8
.param period=62.5n
.param overdrive=5m

* Set thresholds as ladder ratios
* The top, middle and bottom comparators of the flash are placed, each with its own taps.
.param vcm={vdd/2}
.param step={vdd*4/72}
.param top_threshold={6*step}

* Supply
vsupply vdd 0 {vdd}

* Drive strobe with real edges
vstrobe strobe_source 0 pulse(0 {vdd} 10n 0.2n 0.2n 30n {period})
rstrobe strobe_source strobe 200

* Feed taps through the ladder impedance and decoupling
vtop_refp top_refp_source 0 {vcm+top_threshold/2}
vtop_refn top_refn_source 0 {vcm-top_threshold/2}
vmid_ref mid_ref_source 0 {vcm}
rtop_refp top_refp_source top_refp 200
rtop_refn top_refn_source top_refn 200
rmid_refp mid_ref_source mid_refp 200
rmid_refn mid_ref_source mid_refn 200
rbottom_refp top_refn_source bottom_refp 200
rbottom_refn top_refp_source bottom_refn 200
ctop_refp top_refp 0 0.6p
ctop_refn top_refn 0 0.6p
cmid_refp mid_refp 0 0.6p
cmid_refn mid_refn 0 0.6p
cbottom_refp bottom_refp 0 0.6p
cbottom_refn bottom_refn 0 0.6p

* Step inputs during precharge
* The input sits 5 mV below its comparator's threshold for two clocks, then above, then below again.
vtop_inp top_inp_source 0 pwl(0 {vcm+(top_threshold-overdrive)/2} 112.5n {vcm+(top_threshold-overdrive)/2} 113.5n {vcm+(top_threshold+overdrive)/2} 175n {vcm+(top_threshold+overdrive)/2} 176n {vcm+(top_threshold-overdrive)/2})
vtop_inn top_inn_source 0 pwl(0 {vcm-(top_threshold-overdrive)/2} 112.5n {vcm-(top_threshold-overdrive)/2} 113.5n {vcm-(top_threshold+overdrive)/2} 175n {vcm-(top_threshold+overdrive)/2} 176n {vcm-(top_threshold-overdrive)/2})
vmid_inp mid_inp_source 0 pwl(0 {vcm-overdrive/2} 112.5n {vcm-overdrive/2} 113.5n {vcm+overdrive/2} 175n {vcm+overdrive/2} 176n {vcm-overdrive/2})
vmid_inn mid_inn_source 0 pwl(0 {vcm+overdrive/2} 112.5n {vcm+overdrive/2} 113.5n {vcm-overdrive/2} 175n {vcm-overdrive/2} 176n {vcm+overdrive/2})
vbottom_inp bottom_inp_source 0 pwl(0 {vcm+(-top_threshold-overdrive)/2} 112.5n {vcm+(-top_threshold-overdrive)/2} 113.5n {vcm+(-top_threshold+overdrive)/2} 175n {vcm+(-top_threshold+overdrive)/2} 176n {vcm+(-top_threshold-overdrive)/2})
vbottom_inn bottom_inn_source 0 pwl(0 {vcm-(-top_threshold-overdrive)/2} 112.5n {vcm-(-top_threshold-overdrive)/2} 113.5n {vcm-(-top_threshold+overdrive)/2} 175n {vcm-(-top_threshold+overdrive)/2} 176n {vcm-(-top_threshold-overdrive)/2})

* Feed inputs through the integrator output
* The integrator output is modelled as 300 ohm, 1/gm of the OTA output stage, with its 0.6 pF phase 2 load.
rtop_inp top_inp_source top_inp 300
rtop_inn top_inn_source top_inn 300
rmid_inp mid_inp_source mid_inp 300
rmid_inn mid_inn_source mid_inn 300
rbottom_inp bottom_inp_source bottom_inp 300
rbottom_inn bottom_inn_source bottom_inn 300
ctop_inp top_inp 0 0.6p
ctop_inn top_inn 0 0.6p
cmid_inp mid_inp 0 0.6p
cmid_inn mid_inn 0 0.6p
cbottom_inp bottom_inp 0 0.6p
cbottom_inn bottom_inn 0 0.6p

* Comparators under test
xtop top_inp top_inn top_refp top_refn strobe top_q top_qb vdd 0 strongarm
xmid mid_inp mid_inn mid_refp mid_refn strobe mid_q mid_qb vdd 0 strongarm
xbottom bottom_inp bottom_inn bottom_refp bottom_refn strobe bottom_q bottom_qb vdd 0 strongarm

* Load outputs with flip-flop pins
ctop_q top_q 0 5f
ctop_qb top_qb 0 5f
cmid_q mid_q 0 5f
cmid_qb mid_qb 0 5f
cbottom_q bottom_q 0 5f
cbottom_qb bottom_qb 0 5f

.control
set num_threads=1
echo "strongarm: four clocks at 5 mV overdrive, top, middle and bottom thresholds"
tran 0.01n 252n 0 0.02n
meas tran supply find v(vdd) at=1n
let half = supply / 2

* Time q rising in clock 3 and qb rising in clock 4
let decisions = vector(6)
meas tran top_rise trig v(strobe) val=$&half rise=3 targ v(top_q) val=$&half rise=1 td=134n
meas tran top_fall trig v(strobe) val=$&half rise=4 targ v(top_qb) val=$&half rise=1 td=196n
meas tran mid_rise trig v(strobe) val=$&half rise=3 targ v(mid_q) val=$&half rise=1 td=134n
meas tran mid_fall trig v(strobe) val=$&half rise=4 targ v(mid_qb) val=$&half rise=1 td=196n
meas tran bottom_rise trig v(strobe) val=$&half rise=3 targ v(bottom_q) val=$&half rise=1 td=134n
meas tran bottom_fall trig v(strobe) val=$&half rise=4 targ v(bottom_qb) val=$&half rise=1 td=196n
let decisions[0] = top_rise
let decisions[1] = top_fall
let decisions[2] = mid_rise
let decisions[3] = mid_fall
let decisions[4] = bottom_rise
let decisions[5] = bottom_fall
let decision_ns = 1e9 * vecmax(decisions)

* Check that clock 2 left every q low
meas tran top_q_clock2 find v(top_q) at=122n
meas tran mid_q_clock2 find v(mid_q) at=122n
meas tran bottom_q_clock2 find v(bottom_q) at=122n
let wrong_decisions = (top_q_clock2 gt half) + (mid_q_clock2 gt half) + (bottom_q_clock2 gt half)
if wrong_decisions gt 0
  echo "strongarm: a comparator decided wrong in clock 2"
  * Report 1000 ns for a wrong decision, so that the figure fails its limit.
  let decision_ns = 1e3
end

* Measure kick at the top comparator input
let kick = v(top_inp) - v(top_inp_source)
meas tran kick_max max kick from=134n to=160n
meas tran kick_min min kick from=134n to=160n
let kick_mv = 1e3 * max(abs(kick_max), abs(kick_min))

* Average supply current over a clock
meas tran supply_current avg i(vsupply) from=135n to=197.5n
let power_uw = -1e6 * supply * supply_current / 3

echo "decision_ns = $&decision_ns"
echo "kick_mv = $&kick_mv"
echo "power_uw = $&power_uw"
.endc
.end
