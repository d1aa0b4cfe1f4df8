* Three-bit flash quantizer

.subckt flash x1p x1n strobe therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ thermb0 thermb1 thermb2 thermb3 thermb4 thermb5 thermb6 tn3 tn2 tn1 vcm tp1 tp2 tp3 vdd vss

* Compare x1 with seven thresholds
* The latch outputs select the DAC levels directly, so both polarities leave the cell.
* Comparator k sees refp = vcm + (k - 3) * 0.1 V and refn = vcm - (k - 3) * 0.1 V, so its threshold is (k - 3) * 0.2 V.
xcomparator0 x1p x1n tn3 tp3 strobe therm0 thermb0 vdd vss strongarm
xcomparator1 x1p x1n tn2 tp2 strobe therm1 thermb1 vdd vss strongarm
xcomparator2 x1p x1n tn1 tp1 strobe therm2 thermb2 vdd vss strongarm
xcomparator3 x1p x1n vcm vcm strobe therm3 thermb3 vdd vss strongarm
xcomparator4 x1p x1n tp1 tn1 strobe therm4 thermb4 vdd vss strongarm
xcomparator5 x1p x1n tp2 tn2 strobe therm5 thermb5 vdd vss strongarm
xcomparator6 x1p x1n tp3 tn3 strobe therm6 thermb6 vdd vss strongarm

* Estimated wire loads
* The x1 and strobe routes run past all seven comparators.
cwire_x1p x1p vss 15f
cwire_x1n x1n vss 15f
cwire_strobe strobe vss 20f
cwire_tp3 tp3 vss 5f
cwire_tp2 tp2 vss 5f
cwire_tp1 tp1 vss 5f
cwire_vcm vcm vss 5f
cwire_tn1 tn1 vss 5f
cwire_tn2 tn2 vss 5f
cwire_tn3 tn3 vss 5f
cwire_therm0 therm0 vss 3f
cwire_therm1 therm1 vss 3f
cwire_therm2 therm2 vss 3f
cwire_therm3 therm3 vss 3f
cwire_therm4 therm4 vss 3f
cwire_therm5 therm5 vss 3f
cwire_therm6 therm6 vss 3f
cwire_thermb0 thermb0 vss 3f
cwire_thermb1 thermb1 vss 3f
cwire_thermb2 thermb2 vss 3f
cwire_thermb3 thermb3 vss 3f
cwire_thermb4 thermb4 vss 3f
cwire_thermb5 thermb5 vss 3f
cwire_thermb6 thermb6 vss 3f

.ends flash
