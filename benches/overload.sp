* overload: whole circuit, +3 dBFS burst, then a -6 dBFS tone

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice
.include spice/lasso_notch.spice

* Timing
* The tone period is 2.5 clocks, so burst edges five clocks apart fall on whole periods
* and the three sines below join without a phase step.
.param tclk = 62.5n
.param ftone = 6.4meg
.param burst_start = {15*tclk}
.param burst_end = {35*tclk}

* Levels
* The full scale is 0.7 V differential peak at 1.8 V and scales with the supply.
.param full_scale = {0.5 * 0.7 * vdd / 1.8}
.param tone = {full_scale * 10**(-6.0/20)}
.param burst = {full_scale * 10**(3.0/20)}

* Supplies and bias current
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* Clock and reset with real edges
vclk clks 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
rclk clks clk 100
vrst rsts 0 pwl(0 0 {2*tclk + 10n} 0 {2*tclk + 10.3n} {vdd})
rrst rsts rst_n 1k

* Input through the driver's 100 ohm a side
* A tone runs from the start. A second source adds the burst's extra amplitude from
* burst_start, and a third takes it away again from burst_end.
vinp_tone inps_tone 0 sin({vdd/2} {tone} {ftone} 0 0 0)
vinp_burst inps_burst inps_tone sin(0 {burst - tone} {ftone} {burst_start} 0 0)
vinp_end inps inps_burst sin(0 {tone - burst} {ftone} {burst_end} 0 0)
vinn_tone inns_tone 0 sin({vdd/2} {-tone} {ftone} 0 0 0)
vinn_burst inns_burst inns_tone sin(0 {tone - burst} {ftone} {burst_start} 0 0)
vinn_end inns inns_burst sin(0 {burst - tone} {ftone} {burst_end} 0 0)
rinp inps inp 100
rinn inns inn 100

* Device under test with the output pins loaded
xdut vdd vss ibias clk rst_n inp inn code2 code1 code0 lasso_notch
cc0 code0 vss 10f
cc1 code1 vss 10f
cc2 code2 vss 10f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(xdut.x1p) v(xdut.x1n) v(xdut.w2p) v(xdut.w2n) v(xdut.vcm) v(xdut.strobe) v(xdut.p1) v(inp) v(inn) v(code0) v(code1) v(code2)
* Run 75 clocks: two in reset, 13 of the tone, 20 of the burst and 40 to recover
tran 1n 4687.5n
wrdata wave.txt v(xdut.x1p) v(xdut.x1n) v(xdut.w2p) v(xdut.w2n) v(xdut.vcm) v(xdut.strobe) v(xdut.p1) v(inp) v(inn) v(code0) v(code1) v(code2)
.endc

.end
