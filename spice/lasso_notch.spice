* lasso-notch band-pass sigma-delta modulator

.subckt lasso_notch vdd vss ibias clk rst_n inp inn code2 code1 code0

* Bias and references
xbias ibias b1 b2 vdd vss bias
xladder vdd vss vrp vrp2 vrn2 vrn vcm tp3 tp2 tp1 tn1 tn2 tn3 ladder

* Resonator
* Both integrators reset their top plates to tp2, 0.1 V above vcm at 1.8 V, which gives
* the amplifiers' input pairs more tail headroom.
* Each amplifier output is joined to its feedback side here, the place where the
* loop benches insert their probe. The comparator latches drive the DAC selects
* directly, because every DAC switch is in series with a phase-2 switch.
xint1 inp inn x2p x2n x1p x1n x1p x1n vrp vrn vcm tp2
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ thermb0 thermb1 thermb2 thermb3 thermb4 thermb5 thermb6
+ p1 int1_p1_b p1e int1_p1e_b p2 int1_p2_b p2e int1_p2e_b clear clear_b vdd vss b1 int1
xint2 inp inn x1p x1n x2p x2n w2p w2n w2p w2n vrp2 vrn2 vcm tp2
+ therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ thermb0 thermb1 thermb2 thermb3 thermb4 thermb5 thermb6
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ p1 int2_p1_b p1e int2_p1e_b p2 int2_p2_b p2e int2_p2e_b clear clear_b vdd vss b2 int2

* Quantizer
xflash x1p x1n strobe therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ thermb0 thermb1 thermb2 thermb3 thermb4 thermb5 thermb6
+ tn3 tn2 tn1 vcm tp1 tp2 tp3 vdd vss flash

* Phases, clear and output register
* clear holds both integrators empty while rst_n is low and is released at the start
* of the second phase 1 after rst_n rises. Each integrator has its own complement lines.
xlogic clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ p1 int1_p1_b int2_p1_b p1e int1_p1e_b int2_p1e_b p2 int1_p2_b int2_p2_b p2e int1_p2e_b int2_p2e_b
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ clear clear_b strobe code0 code1 code2 vdd vss phase_gen

* Estimated wire loads
cwx1p x1p vss 60f   ; x1 route to the flash and the second integrator
cwx1n x1n vss 60f   ; as cwx1p
cwp1 p1 vss 150f    ; phase lines across both integrators
cwp2 p2 vss 150f
cwint1p1b int1_p1_b vss 100f   ; complement lines along one integrator
cwint2p1b int2_p1_b vss 100f
cwint1p2b int1_p2_b vss 100f
cwint2p2b int2_p2_b vss 100f
cwp1e p1e vss 60f   ; early phases reach only the top-plate switches
cwp2e p2e vss 60f
cwint1p1eb int1_p1e_b vss 60f
cwint2p1eb int2_p1e_b vss 60f
cwint1p2eb int1_p2e_b vss 60f
cwint2p2eb int2_p2e_b vss 60f
cwchop chop vss 60f    ; chop lines reach only the second integrator
cwchopb chop_b vss 60f
cwstraight chop_straight vss 60f
cwstraightb chop_straight_b vss 60f
cwcross chop_cross vss 60f
cwcrossb chop_cross_b vss 60f
cwclear clear vss 40f      ; clear runs to both integrators' T-switches
cwclearb clear_b vss 40f
cwt0 therm0 vss 30f   ; each select line runs to both DACs and the logic
cwt1 therm1 vss 30f
cwt2 therm2 vss 30f
cwt3 therm3 vss 30f
cwt4 therm4 vss 30f
cwt5 therm5 vss 30f
cwt6 therm6 vss 30f
cwtb0 thermb0 vss 30f
cwtb1 thermb1 vss 30f
cwtb2 thermb2 vss 30f
cwtb3 thermb3 vss 30f
cwtb4 thermb4 vss 30f
cwtb5 thermb5 vss 30f
cwtb6 thermb6 vss 30f

.ends lasso_notch
