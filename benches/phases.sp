* phase_gen bench
* The runner supplies the models, the temperature, .param vdd and the phase_gen netlist.

* Supplies
Vvdd vdd 0 {vdd}
Vvss vss 0 0

* Bench clock of 16 MHz through 100 ohm with 0.3 ns edges
Vclk clk_source 0 PULSE(0 {vdd} 10n 0.3n 0.3n 30.95n 62.5n)
Rclk clk_source clk 100

* Reset, released in the fourth clock high half
Vrst rst_source 0 PWL(0 0 212.5n 0 212.8n {vdd})
Rrst rst_source rst_n 100

* Comparator words, changing 8 ns after each rising clock edge and so a few ns after the strobe.
* Levels 0 7 3 5 1 6 0 7, the bubble word 0110111, 2 4, the bubble word 0010111, then 3 7 0.
Vtherm0 therm_source0 0 PWL(0 0 143n 0 143.3n {vdd} 455.5n {vdd} 455.8n 0 518n 0 518.3n {vdd} 955.5n {vdd} 955.8n 0)
Vtherm1 therm_source1 0 PWL(0 0 143n 0 143.3n {vdd} 330.5n {vdd} 330.8n 0 393n 0 393.3n {vdd} 455.5n {vdd} 455.8n 0 518n 0 518.3n {vdd} 955.5n {vdd} 955.8n 0)
Vtherm2 therm_source2 0 PWL(0 0 143n 0 143.3n {vdd} 330.5n {vdd} 330.8n 0 393n 0 393.3n {vdd} 455.5n {vdd} 455.8n 0 518n 0 518.3n {vdd} 643n {vdd} 643.3n 0 705.5n 0 705.8n {vdd} 955.5n {vdd} 955.8n 0)
Vtherm3 therm_source3 0 PWL(0 0 143n 0 143.3n {vdd} 205.5n {vdd} 205.8n 0 268n 0 268.3n {vdd} 330.5n {vdd} 330.8n 0 393n 0 393.3n {vdd} 455.5n {vdd} 455.8n 0 518n 0 518.3n {vdd} 580.5n {vdd} 580.8n 0 705.5n 0 705.8n {vdd} 768n {vdd} 768.3n 0 893n 0 893.3n {vdd} 955.5n {vdd} 955.8n 0)
Vtherm4 therm_source4 0 PWL(0 0 143n 0 143.3n {vdd} 205.5n {vdd} 205.8n 0 268n 0 268.3n {vdd} 330.5n {vdd} 330.8n 0 393n 0 393.3n {vdd} 455.5n {vdd} 455.8n 0 518n 0 518.3n {vdd} 643n {vdd} 643.3n 0 768n 0 768.3n {vdd} 830.5n {vdd} 830.8n 0 893n 0 893.3n {vdd} 955.5n {vdd} 955.8n 0)
Vtherm5 therm_source5 0 PWL(0 0 143n 0 143.3n {vdd} 205.5n {vdd} 205.8n 0 393n 0 393.3n {vdd} 455.5n {vdd} 455.8n 0 518n 0 518.3n {vdd} 643n {vdd} 643.3n 0 893n 0 893.3n {vdd} 955.5n {vdd} 955.8n 0)
Vtherm6 therm_source6 0 PWL(0 0 143n 0 143.3n {vdd} 205.5n {vdd} 205.8n 0 518n 0 518.3n {vdd} 580.5n {vdd} 580.8n 0 893n 0 893.3n {vdd} 955.5n {vdd} 955.8n 0)

* Comparator latch output resistance
Rtherm0 therm_source0 therm0 2k
Rtherm1 therm_source1 therm1 2k
Rtherm2 therm_source2 therm2 2k
Rtherm3 therm_source3 therm3 2k
Rtherm4 therm_source4 therm4 2k
Rtherm5 therm_source5 therm5 2k
Rtherm6 therm_source6 therm6 2k

Xdut clk rst_n therm0 therm1 therm2 therm3 therm4 therm5 therm6
+ p1 int1_p1_b int2_p1_b p1e int1_p1e_b int2_p1e_b p2 int1_p2_b int2_p2_b p2e int1_p2e_b int2_p2e_b
+ chop chop_b chop_straight chop_straight_b chop_cross chop_cross_b
+ clear clear_b strobe
+ code0 code1 code2 vdd vss phase_gen

* Switch-gate loads of the integrators.
* The complements drive the pfet halves of the transmission gates, which are the wider ones.
* Each integrator has its own complement lines, and each line carries its integrator's
* share of the pfet gate width (first integrator 54% of p1_b, 66% of p2_b and 62.5% of
* the early complements).
Cgate_clear clear 0 0.1p
Cgate_clear_b clear_b 0 0.2p
Cgate_p1 p1 0 0.3p
Cgate_int1_p1_b int1_p1_b 0 0.54p
Cgate_int2_p1_b int2_p1_b 0 0.46p
Cgate_p1e p1e 0 0.3p
Cgate_int1_p1e_b int1_p1e_b 0 0.88p
Cgate_int2_p1e_b int2_p1e_b 0 0.53p
Cgate_p2 p2 0 0.3p
Cgate_int1_p2_b int1_p2_b 0 0.66p
Cgate_int2_p2_b int2_p2_b 0 0.34p
Cgate_p2e p2e 0 0.3p
Cgate_int1_p2e_b int1_p2e_b 0 0.88p
Cgate_int2_p2e_b int2_p2e_b 0 0.53p

* The chop lines drive only the output chopper. Each half of the top-plate chopper has
* its own pair of lines, and its complement carries the pfet gates of two w = 24 switches,
* which take 0.14 pF of gate charge in a transient at tt.
Cgate_chop chop 0 0.1p
Cgate_chop_b chop_b 0 0.1p
Cgate_chop_straight chop_straight 0 0.06p
Cgate_chop_straight_b chop_straight_b 0 0.2p
Cgate_chop_cross chop_cross 0 0.06p
Cgate_chop_cross_b chop_cross_b 0 0.2p

* Comparator strobe inputs and code receiver
Cgate_strobe strobe 0 0.3p
Cgate_code0 code0 0 10f
Cgate_code1 code1 0 10f
Cgate_code2 code2 0 10f

* Estimated wire loads of lines that run along both integrators
Cwire_p1 p1 0 0.1p
Cwire_int1_p1_b int1_p1_b 0 0.1p
Cwire_int2_p1_b int2_p1_b 0 0.1p
Cwire_p1e p1e 0 0.1p
Cwire_int1_p1e_b int1_p1e_b 0 0.1p
Cwire_int2_p1e_b int2_p1e_b 0 0.1p
Cwire_p2 p2 0 0.1p
Cwire_int1_p2_b int1_p2_b 0 0.1p
Cwire_int2_p2_b int2_p2_b 0 0.1p
Cwire_p2e p2e 0 0.1p
Cwire_int1_p2e_b int1_p2e_b 0 0.1p
Cwire_int2_p2e_b int2_p2e_b 0 0.1p
Cwire_chop chop 0 0.1p
Cwire_chop_b chop_b 0 0.1p
Cwire_chop_straight chop_straight 0 0.05p
Cwire_chop_straight_b chop_straight_b 0 0.05p
Cwire_chop_cross chop_cross 0 0.05p
Cwire_chop_cross_b chop_cross_b 0 0.05p

* Estimated wire loads of the strobe and code lines
Cwire_strobe strobe 0 50f
Cwire_code0 code0 0 10f
Cwire_code1 code1 0 10f
Cwire_code2 code2 0 10f

* Use KLU, which runs this netlist about 1.5 times faster than the default solver
.options klu

.control
save vdd vvdd#branch clk p1 p1e p2 p2e chop chop_b strobe
save int1_p1_b int2_p1_b int1_p1e_b int2_p1e_b int1_p2_b int2_p2_b int1_p2e_b int2_p2e_b
save chop_straight chop_straight_b chop_cross chop_cross_b
save therm0 therm1 therm2 therm3 therm4 therm5 therm6 code0 code1 code2
* Start from zero without an operating point, which takes longer than a clock to find.
* The phases settle within the first clock, and the checks begin at clock 4.
echo "phases: transient of 16 clocks"
tran 0.2n 1010n uic

* Set the switch thresholds.
* A switch counts as off only within 10 percent of its off rail, and as on as soon as it leaves that band.
let supply = v(vdd)[0]
let low = 0.1*supply
let middle = 0.5*supply
let high = 0.9*supply

* Start the worst cases
let nonoverlap = 1
let early_lead = 1
let phase_width = 1
let strobe_lag = 1
let chop_gap = 1
let chopper_nonoverlap = 1
let chopper_gap = 1
let chop_clearance = 1
let phase_edge = 0
let code_errors = 0
let failed = 0

* Check clocks 4 to 14, each from its rising edge
let clock = 4
while clock lt 15
  let rising = 10.15n + clock*62.5n
  let falling = rising + 31.25n
  let before_rising = rising - 5n
  let before_falling = falling - 5n
  let previous_falling = rising - 36.25n
  echo "phases: clock $&clock"

  * Mark every result as missing, because a failed measure keeps its old value
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  let t5 = -1
  let t6 = -1
  let t7 = -1
  let t8 = -1

  * Find phase 2 off and phase 1 on
  let off = 0
  let on = 1
  foreach line p2 p2e
    meas tran t1 when v($line)=$&low fall=1 td=$&before_rising
    let off = max(off, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  foreach line int1_p2_b int2_p2_b int1_p2e_b int2_p2e_b
    meas tran t1 when v($line)=$&high rise=1 td=$&before_rising
    let off = max(off, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  foreach line p1 p1e
    meas tran t1 when v($line)=$&low rise=1 td=$&before_rising
    let on = min(on, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  foreach line int1_p1_b int2_p1_b int1_p1e_b int2_p1e_b
    meas tran t1 when v($line)=$&high fall=1 td=$&before_rising
    let on = min(on, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  let gap = on - off
  if gap lt nonoverlap
    let nonoverlap = gap
  end

  * Find which half of the top-plate chopper turns off
  let straight = -supply
  meas tran straight find v(chop_straight) at=$&before_rising
  if straight lt -0.5*supply
    let failed = failed + 1
  end
  if straight gt middle
    set leaving = chop_straight
    set leaving_b = chop_straight_b
    set entering = chop_cross
    set entering_b = chop_cross_b
  else
    set leaving = chop_cross
    set leaving_b = chop_cross_b
    set entering = chop_straight
    set entering_b = chop_straight_b
  end

  * Find the time with both halves off
  let t1 = -1
  let t2 = -1
  let t3 = -1
  let t4 = -1
  meas tran t1 when v($leaving)=$&low fall=1 td=$&before_rising
  meas tran t2 when v($leaving_b)=$&high rise=1 td=$&before_rising
  meas tran t3 when v($entering)=$&low rise=1 td=$&before_rising
  meas tran t4 when v($entering_b)=$&high fall=1 td=$&before_rising
  if min(min(t1, t2), min(t3, t4)) lt 0
    let failed = failed + 1
  end
  let halves_off = max(t1, t2)
  let halves_on = min(t3, t4)
  if halves_on - halves_off lt chopper_nonoverlap
    let chopper_nonoverlap = halves_on - halves_off
  end

  * Check that both chop lines move inside the gap and while both halves are off
  foreach line chop chop_b
    let t9 = -1
    meas tran t9 when v($line)=$&middle cross=1 td=$&before_rising
    if t9 lt 0
      let failed = failed + 1
    end
    if min(t9 - off, on - t9) lt chop_gap
      let chop_gap = min(t9 - off, on - t9)
    end
    if min(t9 - halves_off, halves_on - t9) lt chop_clearance
      let chop_clearance = min(t9 - halves_off, halves_on - t9)
    end
  end

  * Check that the halves move inside the gap
  foreach line chop_straight chop_straight_b chop_cross chop_cross_b
    let t9 = -1
    meas tran t9 when v($line)=$&middle cross=1 td=$&before_rising
    if t9 lt 0
      let failed = failed + 1
    end
    if min(t9 - off, on - t9) lt chopper_gap
      let chopper_gap = min(t9 - off, on - t9)
    end
  end

  * Find phase 1 off and phase 2 on
  let off = 0
  let on = 1
  let t1 = -1
  foreach line p1 p1e
    meas tran t1 when v($line)=$&low fall=1 td=$&before_falling
    let off = max(off, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  foreach line int1_p1_b int2_p1_b int1_p1e_b int2_p1e_b
    meas tran t1 when v($line)=$&high rise=1 td=$&before_falling
    let off = max(off, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  foreach line p2 p2e
    meas tran t1 when v($line)=$&low rise=1 td=$&before_falling
    let on = min(on, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  foreach line int1_p2_b int2_p2_b int1_p2e_b int2_p2e_b
    meas tran t1 when v($line)=$&high fall=1 td=$&before_falling
    let on = min(on, t1)
    let failed = failed + (t1 lt 0)
    let t1 = -1
  end
  let gap = on - off
  if gap lt nonoverlap
    let nonoverlap = gap
  end

  * Measure the early leads.
  * Each integrator's late complement is compared with its own early complement.
  let t1 = -1
  let t2 = -1
  let t5 = -1
  let t6 = -1
  meas tran t1 when v(p2)=$&middle fall=1 td=$&before_rising
  meas tran t2 when v(p2e)=$&middle fall=1 td=$&before_rising
  meas tran t5 when v(p1)=$&middle fall=1 td=$&before_falling
  meas tran t6 when v(p1e)=$&middle fall=1 td=$&before_falling
  if min(min(t1, t2), min(t5, t6)) lt 0
    let failed = failed + 1
  end
  let lead = min(t1 - t2, t5 - t6)
  let t3 = -1
  let t4 = -1
  let t7 = -1
  let t8 = -1
  meas tran t3 when v(int1_p2_b)=$&middle rise=1 td=$&before_rising
  meas tran t4 when v(int1_p2e_b)=$&middle rise=1 td=$&before_rising
  meas tran t7 when v(int1_p1_b)=$&middle rise=1 td=$&before_falling
  meas tran t8 when v(int1_p1e_b)=$&middle rise=1 td=$&before_falling
  if min(min(t3, t4), min(t7, t8)) lt 0
    let failed = failed + 1
  end
  let lead = min(lead, min(t3 - t4, t7 - t8))
  let t3 = -1
  let t4 = -1
  let t7 = -1
  let t8 = -1
  meas tran t3 when v(int2_p2_b)=$&middle rise=1 td=$&before_rising
  meas tran t4 when v(int2_p2e_b)=$&middle rise=1 td=$&before_rising
  meas tran t7 when v(int2_p1_b)=$&middle rise=1 td=$&before_falling
  meas tran t8 when v(int2_p1e_b)=$&middle rise=1 td=$&before_falling
  if min(min(t3, t4), min(t7, t8)) lt 0
    let failed = failed + 1
  end
  let lead = min(lead, min(t3 - t4, t7 - t8))
  if lead lt early_lead
    let early_lead = lead
  end
  let p2_fall = t1
  let p1_fall = t5

  * Measure the strobe lag
  let t9 = -1
  meas tran t9 when v(strobe)=$&middle rise=1 td=$&before_rising
  if t9 lt 0
    let failed = failed + 1
  end
  if t9 - p2_fall lt strobe_lag
    let strobe_lag = t9 - p2_fall
  end

  * Measure the phase widths
  let t1 = -1
  let t2 = -1
  meas tran t1 when v(p2)=$&middle rise=1 td=$&previous_falling
  meas tran t2 when v(p1)=$&middle rise=1 td=$&before_rising
  if min(t1, t2) lt 0
    let failed = failed + 1
  end
  if min(p2_fall - t1, p1_fall - t2) lt phase_width
    let phase_width = min(p2_fall - t1, p1_fall - t2)
  end

  * Measure the slowest phase edge from 10 to 90 percent
  foreach line p1 int1_p1_b int2_p1_b p1e int1_p1e_b int2_p1e_b p2 int1_p2_b int2_p2_b p2e int1_p2e_b int2_p2e_b
    let t1 = -1
    let t2 = -1
    let t3 = -1
    let t4 = -1
    meas tran t1 when v($line)=$&low rise=1 td=$&before_rising
    meas tran t2 when v($line)=$&high rise=1 td=$&before_rising
    meas tran t3 when v($line)=$&high fall=1 td=$&before_rising
    meas tran t4 when v($line)=$&low fall=1 td=$&before_rising
    if min(min(t1, t2), min(t3, t4)) lt 0
      let failed = failed + 1
    end
    if max(t2 - t1, t4 - t3) gt phase_edge
      let phase_edge = max(t2 - t1, t4 - t3)
    end
  end

  * Count the ones that the falling edge registers
  let count = 0
  let k = 0
  while k lt 7
    let value = -1
    meas tran value find v(therm$&k) at=$&falling
    let count = count + (value gt middle)
    let k = k + 1
  end

  * Check the code just after the falling edge and just before the next one
  let early_sample = falling + 5n
  let late_sample = falling + 61.5n
  foreach when $&early_sample $&late_sample
    let code = 0
    let weight = 1
    let k = 0
    while k lt 3
      let value = -1
      meas tran value find v(code$&k) at=$when
      let code = code + weight*(value gt middle)
      let weight = 2*weight
      let k = k + 1
    end
    if code ne count
      let code_errors = code_errors + 1
    end
  end
  echo "phases: level $&count, code $&code"

  let clock = clock + 1
end

* Measure the supply power over clocks 4 to 14
let start = 10.15n + 4*62.5n
let stop = 10.15n + 15*62.5n
let current = -1
meas tran current avg i(vvdd) from=$&start to=$&stop
let power_mw = -current*supply/1m

* Print the figures
let nonoverlap_ns = nonoverlap/1n
let early_lead_ns = early_lead/1n
let phase_ns = phase_width/1n
let strobe_lag_ns = strobe_lag/1n
let chop_gap_ns = chop_gap/1n
let chopper_nonoverlap_ns = chopper_nonoverlap/1n
let chopper_gap_ns = chopper_gap/1n
let chop_clearance_ns = chop_clearance/1n
let phase_edge_ns = phase_edge/1n
print nonoverlap_ns early_lead_ns phase_ns strobe_lag_ns chop_gap_ns phase_edge_ns
print chopper_nonoverlap_ns chopper_gap_ns chop_clearance_ns
print code_errors power_mw
if failed gt 0
  echo "phases: $&failed measurements failed"
  quit 1
end
quit 0
.endc

.end
