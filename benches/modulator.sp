* modulator: whole circuit, -6 dBFS tone near 6.4 MHz

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice
.include spice/lasso_notch.spice

* Stimulus
* The full scale is 0.7 V differential peak at 1.8 V and scales with the supply.
.param tclk = 62.5n
.param ftone = 6.4meg
.param amplitude = {0.5 * 0.7 * vdd / 1.8 * 10**(-6.0/20)}

* Supplies and bias current
vdd vdd 0 {vdd}
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* Clock and reset with real edges
* Start the clock high, so the operating point falls inside phase 1 with clear asserted,
* where every switched-capacitor node has a dc path. Started low, it fell in phase 2,
* and on the drawn first integrator the tt run needed ngspice's transient search.
vclk clks 0 pulse({vdd} 0 {tclk/2} 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
rclk clks clk 100
vrst rsts 0 pwl(0 0 {2*tclk + 10n} 0 {2*tclk + 10.3n} {vdd})
rrst rsts rst_n 1k

* Input through the driver's 100 ohm a side
vinp inps 0 sin({vdd/2} {amplitude} {ftone} 0 0 0)
vinn inns 0 sin({vdd/2} {-amplitude} {ftone} 0 0 0)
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

save v(xdut.x1p) v(xdut.x1n) v(xdut.strobe) v(xdut.p1) v(xdut.p2) v(inp) v(inn) v(code0) v(code1) v(code2) v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) i(vdd)
tran 1n 3125n
wrdata wave.txt v(xdut.x1p) v(xdut.x1n) v(xdut.strobe) v(xdut.p1) v(xdut.p2) v(inp) v(inn) v(code0) v(code1) v(code2) v(xdut.therm0) v(xdut.therm1) v(xdut.therm2) v(xdut.therm3) v(xdut.therm4) v(xdut.therm5) v(xdut.therm6) i(vdd)
.endc

.end
