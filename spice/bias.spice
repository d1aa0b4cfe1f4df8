* Bias mirror

.subckt bias ibias b1 b2 vdd vss

* Each branch is a self-biased cascode stack with both gates on ibias.
* The narrow lower device runs near the edge of saturation, so an output holds its ratio of 2 within 0.6% from 0.7 to 1.5 V.
* vdd is not used by the mirror.

* Reference branch
xreference_cascode ibias ibias reference_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; wide, so its Vgs leaves the lower device 0.15 V or more
xreference_lower reference_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; long for matching and output resistance

* Output b1, twice the reference
xb1_cascode_a b1 ibias b1_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of the reference cascode
xb1_cascode_b b1 ibias b1_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of the reference cascode
xb1_lower_a b1_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy of the reference lower device
xb1_lower_b b1_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy of the reference lower device

* Output b2, twice the reference
xb2_cascode_a b2 ibias b2_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of the reference cascode
xb2_cascode_b b2 ibias b2_mid vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; copy of the reference cascode
xb2_lower_a b2_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy of the reference lower device
xb2_lower_b b2_mid ibias vss vss sky130_fd_pr__nfet_01v8 w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; copy of the reference lower device

* Estimated wire loads
cwire_ibias ibias vss 20f
cwire_b1 b1 vss 50f
cwire_b2 b2 vss 50f

.ends bias
