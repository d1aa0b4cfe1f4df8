* startup: supply ramp with the clock and bias current running

* Blocks above the leaf cells
.include spice/flash.spice
.include spice/int1.spice
.include spice/int2.spice
.include spice/lasso_notch.spice

* Timing
* rst_n is released 122.5 ns after the ramp ends, and clear follows at the start of the
* second phase 1 after that, near 375 ns. The run ends 24 clocks after clear, at 1875 ns.
.param tclk = 62.5n
.param tramp = 200n
.param trelease = {5*tclk + 10n}

* Supply ramp, bias current present from the start
vdd vdd 0 pwl(0 0 {tramp} {vdd})
vss vss 0 0
ibias vdd ibias 10u
rbias vdd ibias 10meg

* Clock running through the ramp, reset held low until after it
vclk clks 0 pulse(0 {vdd} 0 0.3n 0.3n {tclk/2 - 0.3n} {tclk})
rclk clks clk 100
vrst rsts 0 pwl(0 0 {trelease} 0 {trelease + 0.3n} {vdd})
rrst rsts rst_n 1k

* Input at rest, mid-supply through the driver's 100 ohm
vin ins 0 pwl(0 0 {tramp} {vdd/2})
rinp ins inp 100
rinn ins inn 100

xdut vdd vss ibias clk rst_n inp inn code2 code1 code0 lasso_notch
cc0 code0 vss 10f
cc1 code1 vss 10f
cc2 code2 vss 10f

.control
set num_threads=1
option klu
set wr_singlescale
set wr_vecnames
save v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.w2p) v(xdut.w2n) v(xdut.vcm) v(xdut.b1) v(xdut.b2) v(xdut.strobe) v(xdut.p1) v(xdut.clear) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb) v(code0) v(code1) v(code2)
tran 1n 1875n
wrdata wave.txt v(vdd) v(xdut.x1p) v(xdut.x1n) v(xdut.w2p) v(xdut.w2n) v(xdut.vcm) v(xdut.b1) v(xdut.b2) v(xdut.strobe) v(xdut.p1) v(xdut.clear) v(xdut.xint1.suma) v(xdut.xint1.sumb) v(xdut.xint2.suma) v(xdut.xint2.sumb) v(code0) v(code1) v(code2)
.endc

.end
