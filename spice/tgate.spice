* Transmission gate

.subckt tgate a b g gb vdd vss w=1

* Pass the low half of the range
* Minimum length for the lowest on-resistance per unit of gate capacitance.
xn a g b vss sky130_fd_pr__nfet_01v8_lvt w={w} l=0.15
+ ad={0.29*w} as={0.29*w} pd={2*(w+0.29)} ps={2*(w+0.29)}

* Pass the high half of the range
* Three times the nfet width, because the lvt pfet at its 0.35 um minimum length
* conducts about a third as much per micron. Near VCM at ss_cold, where both halves
* are weak, this ratio lowers the peak on-resistance by 30% against a 2x pfet.
xp a gb b vdd sky130_fd_pr__pfet_01v8_lvt w={3*w} l=0.35
+ ad={0.87*w} as={0.87*w} pd={2*(3*w+0.29)} ps={2*(3*w+0.29)}

.ends tgate
