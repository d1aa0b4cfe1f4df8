* Bench phase sources

* Drive each phase line with real edges through 50 ohm
* The strobe rises after phase 2 falls, and chop toggles in the gap before phase 1.
* The top-plate chopper's leaving half turns off 0.4 ns before chop moves, and its
* entering half turns on 0.3 ns after, which leaves 0.7 ns with both halves off as the
* phase generator does at tt.
vp1 p1s p1h pulse(0 {vdd} 1.5n {tedge} {tedge} 27.8n {tclk})
vp1b p1bs p1bh pulse({vdd} 0 1.5n {tedge} {tedge} 27.8n {tclk})
vp1e p1es p1eh pulse(0 {vdd} 1.5n {tedge} {tedge} 27.3n {tclk})
vp1eb p1ebs p1ebh pulse({vdd} 0 1.5n {tedge} {tedge} 27.3n {tclk})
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

* Hold phase 1 from the start
* Each source above adds a level that holds its line in phase 1 from t = 0 and hands
* over as the first edge rises, so the operating point falls inside a phase 1, where
* every switched-capacitor node has a dc path. Started in the gap between the phases,
* 11 of 20 mismatch seeds at ss_cold fell back on ngspice's transient search from zero,
* which cost about 200 s of CPU each and left four of them latched through clear.
vp1h p1h 0 pwl(0 {vdd} 1.5n {vdd} {1.5n + tedge} 0)
vp1bh p1bh 0 pwl(0 {-vdd} 1.5n {-vdd} {1.5n + tedge} 0)
vp1eh p1eh 0 pwl(0 {vdd} 1.5n {vdd} {1.5n + tedge} 0)
vp1ebh p1ebh 0 pwl(0 {-vdd} 1.5n {-vdd} {1.5n + tedge} 0)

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
