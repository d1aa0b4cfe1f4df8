* ota1_loop: first OTA loop margins in the first integrator

* Phase networks
* Break the first integrator's loop between its outputs and its feedback side, and
* join the second integrator's.
xhold out_p_hold out_n_hold fb_p_hold fb_n_hold w_p_hold w_n_hold w_p_hold w_n_hold
+ vdd network hold=1
xintegrate out_p_integrate out_n_integrate fb_p_integrate fb_n_integrate
+ w_p_integrate w_n_integrate w_p_integrate w_n_integrate vdd network hold=0

* Amplifier alone
* As in int1, and about 0.9 pF a side, the flash and sampling load
.param fingers=48 zero_length=4.87 control_size=12 load_side=21.06

.include benches/ota_loop.spice

.end
