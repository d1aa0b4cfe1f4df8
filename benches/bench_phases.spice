* Bench phase sources

* Drive each phase line with real edges through 50 ohm
* The strobe rises after phase 2 falls, and chop toggles in the gap before phase 1.
* The top-plate chopper's leaving half turns off 0.4 ns before chop moves, and its
* entering half turns on 0.3 ns after, which leaves 0.7 ns with both halves off as the
* phase generator does at tt.
vp1 p1s 0 pulse(0 {vdd} 1.5n {tedge} {tedge} 27.8n {tclk})
vp1b p1bs 0 pulse({vdd} 0 1.5n {tedge} {tedge} 27.8n {tclk})
vp1e p1es 0 pulse(0 {vdd} 1.5n {tedge} {tedge} 27.3n {tclk})
vp1eb p1ebs 0 pulse({vdd} 0 1.5n {tedge} {tedge} 27.3n {tclk})
vp2 p2s 0 pulse(0 {vdd} 32.75n {tedge} {tedge} 27.8n {tclk})
vp2b p2bs 0 pulse({vdd} 0 32.75n {tedge} {tedge} 27.8n {tclk})
vp2e p2es 0 pulse(0 {vdd} 32.75n {tedge} {tedge} 27.3n {tclk})
vp2eb p2ebs 0 pulse({vdd} 0 32.75n {tedge} {tedge} 27.3n {tclk})
vstb stbs 0 pulse(0 {vdd} 60.8n {tedge} {tedge} 34.3n {tclk})
vchp chps 0 pulse(0 {vdd} 61.5n {tedge} {tedge} 62.3n {2*tclk})
vchb chbs 0 pulse({vdd} 0 61.5n {tedge} {tedge} 62.3n {2*tclk})
vcst csts 0 pulse(0 {vdd} 62.0n {tedge} {tedge} 61.4n {2*tclk})
vcstb cstbs 0 pulse({vdd} 0 62.0n {tedge} {tedge} 61.4n {2*tclk})
vccr ccrs 0 pulse({vdd} 0 61.1n {tedge} {tedge} 63.2n {2*tclk})
vccrb ccrbs 0 pulse(0 {vdd} 61.1n {tedge} {tedge} 63.2n {2*tclk})
rp1 p1s p1 50
rp1b p1bs p1_b 50
rp1e p1es p1e 50
rp1eb p1ebs p1e_b 50
rp2 p2s p2 50
rp2b p2bs p2_b 50
rp2e p2es p2e 50
rp2eb p2ebs p2e_b 50
rstb stbs strobe 50
rchp chps chop 50
rchb chbs chop_b 50
rcst csts chop_straight 50
rcstb cstbs chop_straight_b 50
rccr ccrs chop_cross 50
rccrb ccrbs chop_cross_b 50

* Drive clear from the start until tclear, which the bench sets to the start of a phase 1
vclear clears 0 pwl(0 {vdd} {tclear} {vdd} {tclear + tedge} 0)
vclearb clearbs 0 pwl(0 0 {tclear} 0 {tclear + tedge} {vdd})
rclear clears clear 50
rclearb clearbs clear_b 50
