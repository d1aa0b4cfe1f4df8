* lasso-notch second integrator

.subckt int2 inp inn x1p x1n outp outn wp wn fbp fbn vrp2 vrn2 vcm vsum
+ dac1_0 dac1_1 dac1_2 dac1_3 dac1_4 dac1_5 dac1_6
+ dac1b_0 dac1b_1 dac1b_2 dac1b_3 dac1b_4 dac1b_5 dac1b_6
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ p1 p1_b p1e p1e_b p2 p2_b p2e p2e_b clear clear_b vdd vss bias

* Amplifier
xota sumb suma wp wn fbp fbn vcm p1 p1_b p2 p2_b clear clear_b vdd vss bias xota_ctrl ota fingers=18 control_size=18

* Integrating capacitors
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

* Top plates with the input chopper
* Chop swaps which summing node each top-plate bus dumps into, so x1, u and the DAC
* all change sign together. The top plates reset to vsum, as in the first integrator.
* The straight and crossed halves have their own lines, which are static through phase 2
* and leave both halves off while chop moves. Driven together by chop, the halves
* conducted at once for a moment and let charge cross between the floating summing
* nodes, which made this integrator's self-gain about -1.004 at tt.
xtp1 topp vsum p1e p1e_b vdd vss tgate w=6        ; 26 units reset, 0.5 ns at ss_cold
xtp2 topp chp p2e p2e_b vdd vss tgate w=24        ; in series with the chopper, 0.4 ns on 1.3 pF at ss_cold
xtn1 topn vsum p1e p1e_b vdd vss tgate w=6        ; as xtp1
xtn2 topn chn p2e p2e_b vdd vss tgate w=24        ; as xtp2
xcp1 chp suma chop_straight chop_straight_b vdd vss tgate w=24    ; static during the dump, sized as xtp2
xcp2 chp sumb chop_cross chop_cross_b vdd vss tgate w=24          ; crossed path
xcn1 chn sumb chop_straight chop_straight_b vdd vss tgate w=24    ; as xcp1
xcn2 chn suma chop_cross chop_cross_b vdd vss tgate w=24          ; crossed path

* Output chopper
* The first integrator samples x2 through these in phase 1, after chop has settled.
xop1 fbp outp chop chop_b vdd vss tgate w=8       ; in series with INT1 sampling 400 fF
xop2 fbn outp chop_b chop vdd vss tgate w=8       ; crossed path
xon1 fbn outn chop chop_b vdd vss tgate w=8       ; as xop1
xon2 fbp outn chop_b chop vdd vss tgate w=8       ; crossed path

* Sense-switch dummies
* The amplifier's common-mode sense pair B lets go of fbp and fbn as phase 2 ends, and
* its channel charge, which follows each output's level, kicks the outputs apart by a
* part of x2. The summing nodes still ring from that kick when the top-plate chopper's
* leaving half opens 0.5 ns later, so the chopper nodes keep the difference and hand it
* to the opposite summing nodes, which made the self-gain about -1.0056 at tt. Dummies on
* the complement lines take part of the charge back. They are 0.3 of the sense switch,
* because the kick left on the summing nodes at that moment cancels at 0.43 at tt,
* ff_cold and ss_hot but at 0.19 at ss_cold.
xmdp1 fbp p2_b fbp vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; 0.3 of the sense nfet, 4/0.15
xmdp2 fbp p2 fbp vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18     ; 0.3 of the sense pfet, 6/0.35
xmdn1 fbn p2_b fbn vss sky130_fd_pr__nfet_01v8_lvt w=1.2 l=0.15 ad=0.348 as=0.348 pd=2.98 ps=2.98   ; as xmdp1
xmdn2 fbn p2 fbn vdd sky130_fd_pr__pfet_01v8_lvt w=1.8 l=0.35 ad=0.522 as=0.522 pd=4.18 ps=4.18     ; as xmdp2

* Chopping inverts every input of this integrator, so these branches carry the
* opposite signs to the loop equation.
* First state, 3 units, weight +3/8 after chopping
xsxp1 x1n xp p1 p1_b vdd vss tgate w=4   ; 150 fF, 0.2 ns at ss_cold
xsxp2 xp vcm p2 p2_b vdd vss tgate w=4   ; bottom plate to vcm for the dump
xcxp0 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp1 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxp2 topp xp sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsxn1 x1p xn p1 p1_b vdd vss tgate w=4   ; 150 fF, 0.2 ns at ss_cold
xsxn2 xn vcm p2 p2_b vdd vss tgate w=4   ; bottom plate to vcm for the dump
xcxn0 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn1 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcxn2 topn xn sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Input, 8 units, weight +1 after chopping
xsup1 inn up p1 p1_b vdd vss tgate w=8   ; 400 fF, 0.3 ns at ss_cold
xsup2 up vcm p2 p2_b vdd vss tgate w=8   ; bottom plate to vcm for the dump
xcup0 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup1 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup2 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup3 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup4 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup5 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup6 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcup7 topp up sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsun1 inp un p1 p1_b vdd vss tgate w=8   ; 400 fF, 0.3 ns at ss_cold
xsun2 un vcm p2 p2_b vdd vss tgate w=8   ; bottom plate to vcm for the dump
xcun0 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun1 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun2 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun3 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun4 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun5 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun6 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xcun7 topn un sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Feedback DAC, seven elements of 1 unit a side on the 2.5-step taps, weight +5/8 after chopping
* A set bit takes the p side to vrp2 and the n side to vrn2, the opposite of the first
* integrator, because chopping inverts it. The p side is steered by dac1b, the n side by dac1.
xsd0p0 d0p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd0p1 d0p p2 d0pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd0p2 d0pn dac1b_0 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd0p3 d0p p2_b d0pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd0p4 d0pp dac1b_0 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd0p0 topp d0p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd0n0 d0n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd0n1 d0n p2 d0nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd0n2 d0nn dac1_0 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd0n3 d0n p2_b d0np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd0n4 d0np dac1_0 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd0n0 topn d0n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd1p0 d1p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd1p1 d1p p2 d1pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd1p2 d1pn dac1b_1 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd1p3 d1p p2_b d1pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd1p4 d1pp dac1b_1 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd1p0 topp d1p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd1n0 d1n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd1n1 d1n p2 d1nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd1n2 d1nn dac1_1 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd1n3 d1n p2_b d1np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd1n4 d1np dac1_1 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd1n0 topn d1n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd2p0 d2p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd2p1 d2p p2 d2pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd2p2 d2pn dac1b_2 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd2p3 d2p p2_b d2pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd2p4 d2pp dac1b_2 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd2p0 topp d2p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd2n0 d2n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd2n1 d2n p2 d2nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd2n2 d2nn dac1_2 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd2n3 d2n p2_b d2np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd2n4 d2np dac1_2 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd2n0 topn d2n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd3p0 d3p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd3p1 d3p p2 d3pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd3p2 d3pn dac1b_3 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd3p3 d3p p2_b d3pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd3p4 d3pp dac1b_3 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd3p0 topp d3p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd3n0 d3n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd3n1 d3n p2 d3nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd3n2 d3nn dac1_3 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd3n3 d3n p2_b d3np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd3n4 d3np dac1_3 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd3n0 topn d3n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd4p0 d4p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd4p1 d4p p2 d4pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd4p2 d4pn dac1b_4 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd4p3 d4p p2_b d4pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd4p4 d4pp dac1b_4 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd4p0 topp d4p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd4n0 d4n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd4n1 d4n p2 d4nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd4n2 d4nn dac1_4 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd4n3 d4n p2_b d4np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd4n4 d4np dac1_4 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd4n0 topn d4n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd5p0 d5p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd5p1 d5p p2 d5pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd5p2 d5pn dac1b_5 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd5p3 d5p p2_b d5pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd5p4 d5pp dac1b_5 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd5p0 topp d5p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd5n0 d5n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd5n1 d5n p2 d5nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd5n2 d5nn dac1_5 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd5n3 d5n p2_b d5np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd5n4 d5np dac1_5 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd5n0 topn d5n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd6p0 d6p vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd6p1 d6p p2 d6pn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd6p2 d6pn dac1b_6 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd6p3 d6p p2_b d6pp vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd6p4 d6pp dac1b_6 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd6p0 topp d6p sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85
xsd6n0 d6n vcm p1 p1_b vdd vss tgate w=1           ; 50 fF reset to vcm
xmd6n1 d6n p2 d6nn vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; 50 fF, below 0.1 ns
xmd6n2 d6nn dac1_6 vrn2 vss sky130_fd_pr__nfet_01v8_lvt w=0.6 l=0.15 ad=0.17 as=0.17 pd=1.78 ps=1.78   ; as above
xmd6n3 d6n p2_b d6np vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; pfet mobility, matches the nfet
xmd6n4 d6np dac1_6 vrp2 vdd sky130_fd_pr__pfet_01v8_lvt w=1.2 l=0.35 ad=0.35 as=0.35 pd=2.98 ps=2.98   ; as above
xcd6n0 topn d6n sky130_fd_pr__cap_mim_m3_1 w=4.85 l=4.85

* Estimated wire loads
* The amplifier's own wire loads are on the nets this cell reaches.
cwsuma suma vss 25f   ; summing node and amplifier input
cwsumb sumb vss 25f   ; summing node and amplifier input
cwwp wp vss 15f   ; amplifier output
cwwn wn vss 15f   ; amplifier output
cwtopp topp vss 30f   ; top-plate bus over 18 units
cwtopn topn vss 30f   ; top-plate bus over 18 units
cwfbp fbp vss 30f   ; feedback side and chopper
cwfbn fbn vss 30f   ; feedback side and chopper
cwoutp outp vss 40f   ; route to the first integrator
cwoutn outn vss 40f   ; route to the first integrator

.ends int2
