* Reference ladder

.subckt ladder vdd vss vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3

* Each 50 ohm segment is four parallel 200 ohm units of one geometry, so every tap is an exact ratio of VDD.
* The units are 2.85 um wide for 0.86% mismatch a segment, which moves a threshold by well under 1 mV.
* The string has 72 segments, 23 at each end and 26 from vrp to vrn, for 0.5 mA at 1.8 V.

* Upper end resistor
xrp36 vdd np35 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp35 np35 np34 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp34 np34 np33 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp33 np33 np32 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp32 np32 np31 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp31 np31 np30 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp30 np30 np29 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp29 np29 np28 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp28 np28 np27 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp27 np27 np26 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp26 np26 np25 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp25 np25 np24 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp24 np24 np23 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp23 np23 np22 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp22 np22 np21 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp21 np21 np20 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp20 np20 np19 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp19 np19 np18 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp18 np18 np17 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp17 np17 np16 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp16 np16 np15 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp15 np15 np14 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp14 np14 vrp vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4

* Reference span, 25 mV a segment
xrp13 vrp tp3 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp12 tp3 np11 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp11 np11 vrp2 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp10 vrp2 np9 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp9 np9 tp2 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp8 tp2 np7 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp7 np7 np6 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp6 np6 np5 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp5 np5 tp1 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp4 tp1 np3 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp3 np3 np2 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp2 np2 np1 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrp1 np1 vcm vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn1 vcm nn1 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn2 nn1 nn2 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn3 nn2 nn3 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn4 nn3 tn1 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn5 tn1 nn5 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn6 nn5 nn6 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn7 nn6 nn7 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn8 nn7 tn2 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn9 tn2 nn9 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn10 nn9 vrn2 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn11 vrn2 nn11 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn12 nn11 tn3 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn13 tn3 vrn vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4

* Lower end resistor
xrn14 vrn nn14 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn15 nn14 nn15 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn16 nn15 nn16 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn17 nn16 nn17 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn18 nn17 nn18 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn19 nn18 nn19 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn20 nn19 nn20 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn21 nn20 nn21 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn22 nn21 nn22 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn23 nn22 nn23 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn24 nn23 nn24 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn25 nn24 nn25 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn26 nn25 nn26 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn27 nn26 nn27 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn28 nn27 nn28 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn29 nn28 nn29 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn30 nn29 nn30 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn31 nn30 nn31 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn32 nn31 nn32 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn33 nn32 nn33 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn34 nn33 nn34 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn35 nn34 nn35 vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4
xrn36 nn35 vss vss sky130_fd_pr__res_high_po w=2.85 l=0.5 mult=4 m=4

* Decouple DAC references
* Keep these small, because the string's slowest mode slows as they grow and sets the reference error 25 ns after the DAC edge.
xcvrp vrp vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 1.9 pF, 0.7 pF of DAC charge settles by 25 ns at ss
xcvrn vrn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31  ; 1.9 pF, 0.7 pF of DAC charge settles by 25 ns at ss
xcvrp2 vrp2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1.0 pF for half the DAC charge
xcvrn2 vrn2 vss sky130_fd_pr__cap_mim_m3_1 w=22 l=22  ; 1.0 pF for half the DAC charge

* Decouple common mode
xcvcm vcm vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31 mult=4 m=4  ; 7.8 pF against sampling charge

* Decouple comparator taps against kickback
xctp3 tp3 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF, near the x1 load, so kick leaves little offset
xctp2 tp2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF, near the x1 load, so kick leaves little offset
xctp1 tp1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF, near the x1 load, so kick leaves little offset
xctn1 tn1 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF, near the x1 load, so kick leaves little offset
xctn2 tn2 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF, near the x1 load, so kick leaves little offset
xctn3 tn3 vss sky130_fd_pr__cap_mim_m3_1 w=17 l=17  ; 0.6 pF, near the x1 load, so kick leaves little offset

* Estimated wire loads
cwire_vrp vrp vss 40f
cwire_vrn vrn vss 40f
cwire_vrp2 vrp2 vss 40f
cwire_vrn2 vrn2 vss 40f
cwire_vcm vcm vss 80f

.ends ladder
