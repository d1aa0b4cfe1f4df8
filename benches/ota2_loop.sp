* ota2_loop: second OTA loop margins in the second integrator

* Phase networks
* Break the second integrator's loop between its outputs and its feedback side, and
* join the first integrator's.
xhold x1_p_hold x1_n_hold x1_p_hold x1_n_hold out_p_hold out_n_hold fb_p_hold fb_n_hold
+ vdd network hold=1
xintegrate x1_p_integrate x1_n_integrate x1_p_integrate x1_n_integrate
+ out_p_integrate out_n_integrate fb_p_integrate fb_n_integrate vdd network hold=0

* Amplifier alone
* As in int2, and about 0.4 pF a side, the first integrator's load
.param fingers=18 zero_length=4.87 control_size=18 load_side=14.14

.include benches/ota_loop.spice

.end
