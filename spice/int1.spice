* lasso-notch first integrator

.subckt int1 inp inn x2p x2n outp outn fbp fbn vrp vrn vcm vsum
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss bias

* Amplifier
* The common-mode loop senses fbp and fbn, so a probe between the outputs and the
* feedback side opens the differential and the common-mode loops together.
* The control node carries the name that the layout labels, so a bench reaches
* xint1.xota_ctrl in the schematic and in the extracted block alike.
xota sumb suma outp outn fbp fbn vcm p1 p1_b p2 p2_b clear clear_b vdd vss bias xota_ctrl ota fingers=48 control_size=12

* Integrating capacitors
* Every unit is its own instance, because copies made with m share one mismatch draw.
xcip0 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip1 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip2 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip3 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip4 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip5 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip6 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcip7 suma fbp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin0 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin1 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin2 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin3 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin4 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin5 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin6 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcin7 sumb fbn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Clear
* Two series switches short each integrating capacitor while clear is high, so the
* amplifier becomes a unity-gain buffer and its common-mode loop stays closed. While
* clear is low the middle node is held at vcm, so the off capacitance of the switches
* never appears across the 8 units.
xclp1 suma clmp clear clear_b vdd vss tgate w=2   ; 3 kohm near vcm at ss_cold, 1 mV of injection
xclp2 clmp fbp clear clear_b vdd vss tgate w=2    ; as xclp1
xclp3 clmp vcm clear_b clear vdd vss tgate w=1    ; holds the middle node while clear is low
xcln1 sumb clmn clear clear_b vdd vss tgate w=2   ; as xclp1
xcln2 clmn fbn clear clear_b vdd vss tgate w=2    ; as xclp1
xcln3 clmn vcm clear_b clear vdd vss tgate w=1    ; as xclp3

* Top plates
* The early phases open these first, so the charge they inject does not depend on the signal.
* The top plates reset to vsum, and the summing nodes settle near it within a few
* clocks. A level 0.1 V above vcm keeps the input pair's tail in saturation at ss_cold,
* but it also raises the fitted coefficient by about 0.8% at tt, by a mechanism not yet
* separated (the kit's MIM model is a linear capacitor).
xtp1 topp vsum p1e p1e_b vdd vss tgate w=10       ; 43 units reset, 0.5 ns at ss_cold
xtp2 topp suma p2e p2e_b vdd vss tgate w=40       ; in the feedback network, 0.3 ns on 2.15 pF keeps 7 deg at 64 MHz
xtn1 topn vsum p1e p1e_b vdd vss tgate w=10       ; as xtp1
xtn2 topn sumb p2e p2e_b vdd vss tgate w=40       ; as xtp2

* Input branch, weight +1
xsup1 inp up p1 p1_b vdd vss tgate w=8   ; 400 fF, 0.3 ns at ss_cold
xsup2 up vcm p2 p2_b vdd vss tgate w=8   ; bottom plate to vcm for the dump
xcup0 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup1 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup2 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup3 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup4 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup5 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup6 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup7 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsun1 inn un p1 p1_b vdd vss tgate w=8   ; 400 fF, 0.3 ns at ss_cold
xsun2 un vcm p2 p2_b vdd vss tgate w=8   ; bottom plate to vcm for the dump
xcun0 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun1 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun2 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun3 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun4 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun5 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun6 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun7 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Second state, weight -1 by crossing
xsxp1 x2n xp p1 p1_b vdd vss tgate w=4   ; 400 fF, 0.6 ns at ss_cold, and isolates it from the second amplifier
xsxp2 xp vcm p2 p2_b vdd vss tgate w=8   ; bottom plate to vcm for the dump
xcxp0 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp1 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp2 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp3 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp4 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp5 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp6 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp7 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsxn1 x2p xn p1 p1_b vdd vss tgate w=4   ; as xsxp1
xsxn2 xn vcm p2 p2_b vdd vss tgate w=8   ; bottom plate to vcm for the dump
xcxn0 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn1 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn2 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn3 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn4 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn5 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn6 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn7 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Own output, weight -13/8 by crossing
xsrp1 fbn rp p1 p1_b vdd vss tgate w=4    ; 650 fF, 0.9 ns at ss_cold, and isolates it from the amplifier in phase 1
xsrp2 rp vcm p2 p2_b vdd vss tgate w=12   ; bottom plate to vcm for the dump
xcrp0 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp1 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp2 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp3 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp4 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp5 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp6 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp7 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp8 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp9 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp10 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp11 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrp12 topp rp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsrn1 fbp rn p1 p1_b vdd vss tgate w=4    ; as xsrp1
xsrn2 rn vcm p2 p2_b vdd vss tgate w=12   ; bottom plate to vcm for the dump
xcrn0 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn1 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn2 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn3 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn4 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn5 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn6 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn7 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn8 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn9 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn10 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn11 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcrn12 topn rn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Feedback DAC, seven elements of 2 units a side, weight +13/8 of a level
* A set bit takes the p side to vrn and the n side to vrp. Each reference is reached
* through two devices in series, phase 2 and the bit line, so the logic needs no gating.
* The p side is steered by dac1 and the n side by dac1b. The
* nfet serves vrn (0.53 V at 1.71 V) and the pfet vrp (1.18 V), each with 1.2 V of drive.
xsd0p0 d0p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd0p1 d0p p2 d0pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd0p2 d0pn dac1_0 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd0p3 d0p p2_b d0pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd0p4 d0pp dac1_0 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd0p0 topp d0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd0p1 topp d0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd0n0 d0n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd0n1 d0n p2 d0nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd0n2 d0nn dac1b_0 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd0n3 d0n p2_b d0np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd0n4 d0np dac1b_0 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd0n0 topn d0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd0n1 topn d0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd1p0 d1p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd1p1 d1p p2 d1pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd1p2 d1pn dac1_1 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd1p3 d1p p2_b d1pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd1p4 d1pp dac1_1 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd1p0 topp d1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1p1 topp d1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd1n0 d1n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd1n1 d1n p2 d1nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd1n2 d1nn dac1b_1 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd1n3 d1n p2_b d1np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd1n4 d1np dac1b_1 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd1n0 topn d1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd1n1 topn d1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd2p0 d2p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd2p1 d2p p2 d2pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd2p2 d2pn dac1_2 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd2p3 d2p p2_b d2pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd2p4 d2pp dac1_2 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd2p0 topp d2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2p1 topp d2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd2n0 d2n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd2n1 d2n p2 d2nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd2n2 d2nn dac1b_2 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd2n3 d2n p2_b d2np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd2n4 d2np dac1b_2 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd2n0 topn d2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd2n1 topn d2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd3p0 d3p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd3p1 d3p p2 d3pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd3p2 d3pn dac1_3 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd3p3 d3p p2_b d3pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd3p4 d3pp dac1_3 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd3p0 topp d3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd3p1 topp d3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd3n0 d3n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd3n1 d3n p2 d3nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd3n2 d3nn dac1b_3 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd3n3 d3n p2_b d3np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd3n4 d3np dac1b_3 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd3n0 topn d3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd3n1 topn d3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd4p0 d4p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd4p1 d4p p2 d4pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd4p2 d4pn dac1_4 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd4p3 d4p p2_b d4pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd4p4 d4pp dac1_4 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd4p0 topp d4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd4p1 topp d4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd4n0 d4n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd4n1 d4n p2 d4nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd4n2 d4nn dac1b_4 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd4n3 d4n p2_b d4np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd4n4 d4np dac1b_4 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd4n0 topn d4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd4n1 topn d4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd5p0 d5p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd5p1 d5p p2 d5pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd5p2 d5pn dac1_5 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd5p3 d5p p2_b d5pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd5p4 d5pp dac1_5 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd5p0 topp d5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd5p1 topp d5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd5n0 d5n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd5n1 d5n p2 d5nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd5n2 d5nn dac1b_5 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd5n3 d5n p2_b d5np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd5n4 d5np dac1b_5 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd5n0 topn d5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd5n1 topn d5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd6p0 d6p vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd6p1 d6p p2 d6pn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd6p2 d6pn dac1_6 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd6p3 d6p p2_b d6pp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd6p4 d6pp dac1_6 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd6p0 topp d6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd6p1 topp d6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd6n0 d6n vcm p1 p1_b vdd vss tgate w=1           ; 100 fF reset to vcm
xmd6n1 d6n p2 d6nn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; 1 kohm, 0.1 ns on 100 fF
xmd6n2 d6nn dac1b_6 vrn vss sky130_fd_pr__nfet_01v8_lvt w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58   ; as above
xmd6n3 d6n p2_b d6np vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; pfet mobility, about 1 kohm
xmd6n4 d6np dac1b_6 vrp vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 ad=0.58 as=0.58 pd=4.58 ps=4.58   ; as above
xcd6n0 topn d6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcd6n1 topn d6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

.ends int1
