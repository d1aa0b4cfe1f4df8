* Transmission gate on-resistance

.lib /opt/pdk/sky130A/libs.tech/combined/sky130.lib.spice tt
.include ../spice/tgate.spice

* Supply and gate drive
* The gates are driven from the rails through the output resistance of a switch driver.
vsupply vdd 0 {vdd}
vgate gate_drive 0 {vdd}
rgate gate_drive g 200
rgate_bar gb 0 200

* Switch for the 13 Cu dump path
xswitch a b g gb vdd 0 tgate w=20

* Force a small current through the switch
* A 10 uA current keeps the drop below 10 mV, so the switch stays in its linear region.
isense 0 a dc 10u
vsignal b 0 dc 0.9

.control
set num_threads=1

* Sweep the signal across the mid-rail range
echo "sweeping the signal node from 0.4 V to 1.3 V"
dc vsignal 0.4 1.3 0.01

* Report the worst on-resistance
let r_on = (v(a) - v(b)) / 10u
let r_on_max = vecmax(r_on)
let r_on_min = vecmin(r_on)
echo "r_on_max_ohm = $&r_on_max"
echo "r_on_min_ohm = $&r_on_min"
.endc

.end
