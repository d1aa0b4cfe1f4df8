* StrongARM comparator with differential-difference input

.subckt strongarm inp inn refp refn strobe q qb vdd vss

* Tail switch
xtail tail strobe vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; modest, so the input pairs integrate longer before the latch fires

* Input pairs
* Node left sums inp and refn, node right sums inn and refp, so q = 1 when inp - inn exceeds refp - refn.
xinp left inp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; 2.4 um2 for 2.5 mV Vt sigma
xrefn left refn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches xinp
xinn right inn tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches xinp
xrefp right refp tail vss sky130_fd_pr__nfet_01v8 w=4 l=0.6 ad=1.16 as=1.16 pd=8.58 ps=8.58  ; matches xinp

* Cancel input channel charge
* Each input gate also drives a dummy whose source and drain are tied to strobe. The dummy releases its channel as strobe rises
* while the input device forms one, which cancels the signal-dependent kick that shifted the outer flash thresholds by up to 90 mV.
xdummy_inp strobe inp strobe vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.6 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; 0.7 of xinp, its saturated channel charge
xdummy_refn strobe refn strobe vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.6 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; matches xdummy_inp
xdummy_inn strobe inn strobe vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.6 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; matches xdummy_inp
xdummy_refp strobe refp strobe vss sky130_fd_pr__nfet_01v8 w=2.8 l=0.6 ad=0.812 as=0.812 pd=6.18 ps=6.18  ; matches xdummy_inp

* Cross-coupled latch
xlatchn_left outn outp left vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 um2, so its offset divided by the pair gain stays small
xlatchn_right outp outn right vss sky130_fd_pr__nfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches xlatchn_left
xlatchp_left outn outp vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; 1 um2, so its offset divided by the pair gain stays small
xlatchp_right outp outn vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.5 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches xlatchp_left

* Precharge while strobe is low
xreset_outn outn strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; resets in under 1 ns
xreset_outp outp strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; resets in under 1 ns
xreset_left left strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the input pair drains
xreset_right right strobe vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; clears the input pair drains

* Buffer latch outputs
* Drive the SR latch through inverters, because its state-dependent gate load on outp and outn gave several mV of hysteresis.
xbuffer_set_p set outn vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; small equal load on outn
xbuffer_set_n set outn vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; small equal load on outn
xbuffer_reset_p reset outp vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58  ; matches the set buffer
xbuffer_reset_n reset outp vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches the set buffer

* Hold the decision in a NOR latch
* set rises when the input wins and sets q, and both low during precharge keep the state.
xnor_q_pa nor_q_mid reset vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stacked pair drives 5 fF of flip-flop pin
xnor_q_pb q qb nor_q_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; stacked pair drives 5 fF of flip-flop pin
xnor_q_na q reset vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; pulls q low on reset
xnor_q_nb q qb vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; holds q low
xnor_qb_pa nor_qb_mid set vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches the q side
xnor_qb_pb qb q nor_qb_mid vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58  ; matches the q side
xnor_qb_na qb set vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches the q side
xnor_qb_nb qb q vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58  ; matches the q side

* Estimated wire loads
cwire_outp outp vss 1f
cwire_outn outn vss 1f
cwire_q q vss 1f
cwire_qb qb vss 1f

.ends strongarm
