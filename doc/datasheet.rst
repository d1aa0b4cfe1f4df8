lasso-notch datasheet
=====================

lasso-notch is a second-order band-pass switched-capacitor sigma-delta modulator in
SKY130. It digitizes an IF at 6.415 MHz directly, sampled at 16 MHz, with a 3-bit flash
quantizer, over a 160 kHz band (an oversampling ratio of 50). Its noise-transfer zeros
follow 1 + (13/8)z^-1 + z^-2. The 13/8 is the ratio of 13 to 8 unit capacitors in the
first integrator, so the notch rests on capacitor matching and not on absolute values.

This datasheet is for the designer who integrates the block. It covers the ports, the
operating conditions, the results over corners and mismatch, and what changed against
the published design that the block takes its architecture from.

Architecture
------------

Two bottom-plate-sampled integrators form a resonator. The first integrator (INT1)
takes the input, its own output with weight -13/8 and the second integrator's output
with weight -1, and the feedback DAC. The second integrator (INT2) takes the input and
the first integrator's output with weight 3/8, and chops its top plates and its output
every clock, so its offset and flicker noise leave the band. Each integrator is built
around a fully differential two-stage Miller amplifier with RC compensation and
switched-capacitor common-mode feedback.

A flash of seven StrongARM comparators on a res_high_po ladder quantizes x1 after phase
2. Its thermometer code drives the seven DAC elements of each integrator directly, and
the phase generator registers the code in binary. The phase generator is synthesizable
SystemVerilog mapped onto the kit's standard cells. It derives the non-overlapping
phases p1 and p2, the early phases p1e and p2e, the strobe, chop with its two top-plate
chopper halves, and clear from the clock.

While rst_n is low, and until the start of the second phase 1 after it rises, clear
shorts each integrating capacitor through a T-switch. Both amplifiers then start as
unity-gain buffers with their common-mode loops closed, and the resonator starts empty.

Ports
-----

.. list-table::
   :header-rows: 1

   * - Port
     - Direction
     - Function
   * - vdd, vss
     - supply
     - 1.8 V supply and ground
   * - ibias
     - input
     - 10 uA bias current, sunk into the block
   * - clk
     - input
     - 16 MHz clock, 50% duty
   * - rst_n
     - input
     - asynchronous reset of the chop and code registers, active low, asserts clear
   * - inp, inn
     - input
     - differential input, common mode vdd/2
   * - code2, code1, code0
     - output
     - output code, 0 to 7, changes on the falling clock edge

Operating conditions
--------------------

.. list-table::
   :header-rows: 1

   * - Quantity
     - Range
   * - Supply
     - 1.71 to 1.89 V
   * - Temperature
     - -40 to 85 C
   * - Clock
     - 16 MHz, 50% duty
   * - Bias current
     - 10 uA
   * - Input full scale
     - 0.7 V differential peak at 1.8 V, in proportion to the supply
   * - Signal band
     - 160 kHz around 6.415 MHz

Hold rst_n low until the supply and the bias current have settled. The block is ready
within 10 clocks of the supply ramp at every corner (startup row below).

Results
-------

The figures come from the clean-clone CI run that the README describes, through
``signoff run signoff/lasso_notch.toml`` and ``signoff run signoff/int1.toml``. In both,
the first integrator is its merged Magic extraction, capacitance only, and the other
blocks are schematics. The corners are tt (1.8 V, 27 C), ss_cold (1.71 V, -40 C), ss_hot
(1.71 V, 85 C) and ff_cold (1.89 V, -40 C). Minimum and maximum are over the corners a
row names, and over 20 mismatch seeds where it is sampled. The peak SNDR and the SFDR
come from the model, whose parameters come from block runs on the same netlists. A row
marked open stands on signoff/pending with its reason.

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Minimum
     - Typical (tt)
     - Maximum
     - Source
     - Status
   * - Resonator coefficient, 20 seeds
     - 1.620125 to 1.629875
     - 0.6248 (ss_cold, seed 17)
     - 1.6244 to 1.6317
     - 1.6317 (tt, seed 14)
     - extracted INT1
     - open, 7 of 80 runs miss
   * - First amplifier's differential margin
     - at least 55 deg
     - 54.2 (ff_cold)
     - 61.5
     - 67.6 (ss_hot)
     - extracted INT1
     - open
   * - First amplifier's common-mode margin
     - at least 45 deg
     - 50.6 (ff_cold)
     - 51.4
     - 51.1 (ss_hot)
     - extracted INT1
     - met
   * - Second amplifier's differential margin
     - at least 55 deg
     - 55.6 (ff_cold)
     - 61.5
     - 81.8 (ss_cold)
     - extracted INT1 as load
     - met
   * - Second amplifier's common-mode margin
     - at least 45 deg
     - 55.8 (ff_cold)
     - 56.8
     - 57.2 (ss_cold)
     - extracted INT1 as load
     - met
   * - INT1 settling to 0.1%
     - at most 25 ns
     -
     -
     - 0.117% and 0.134% off at 27.4 ns (ss_cold, ss_hot)
     - extracted INT1
     - open
   * - Notch fitted from the code
     - 6.38 to 6.45 MHz
     - 6.401 (ss_cold)
     - 6.431
     - 6.431 (tt)
     - extracted INT1
     - met
   * - Tone recovered from 160 clocks, -6 dBFS input
     - -6.5 to -5.5 dBFS
     -
     - -6.04
     -
     - extracted INT1
     - met
   * - Power, ladder, bias and logic included
     - at most 10 mW
     -
     - 7.66 mW
     -
     - extracted INT1
     - met
   * - Start-up from the supply ramp
     - at most 32 clocks
     - 7 (ss_cold)
     - 10
     - 10 (tt)
     - extracted INT1
     - met
   * - INT1 own-output gain 1 - a, alone after clear
     - -0.629875 to -0.620125
     - -0.6243 (ss_cold)
     - -0.6228
     - -0.6228 (tt)
     - extracted INT1
     - met
   * - Amplifier DC gain over +-0.4 V a side
     - at least 80 dB
     - 76.4 (ss_hot)
     - 78.3
     - 82.9 (ss_cold)
     - schematic
     - open
   * - Phase generator logic testbench, failed checks
     - 0
     -
     - 0
     -
     - RTL on the kit's cell models
     - met
   * - Phase generator routing violations, stock flow
     - 0
     -
     - 0
     -
     - routed netlist
     - met
   * - Phase generator setup and hold slack, slow and fast library corners, 5% derate
     - at least 0 ns
     -
     - 17.620 and 0.377
     -
     - routed netlist
     - met
   * - Peak SNDR in 160 kHz
     - at least 56 dB, stretch 60 dB
     - 67.0 (tt)
     - 67.0
     - 67.7 (ff_cold)
     - model, parameters from block runs with INT1 extracted
     - met, stretch met
   * - Model against transistors, 6.4 MHz tone from the same 160 clocks
     - at most 0.3 dB
     -
     - 0.064
     -
     - model and extracted INT1
     - met
   * - SFDR at -6 dBFS, 20 seeds
     - at least 60 dBc, stretch 66 dBc
     - 68.53 (ff_cold, seed 2)
     - 70.10 to 75.96
     - 75.96 (tt)
     - model, parameters from block runs of each seed
     - met, stretch met

The first integrator as drawn has no DRC error, matches its schematic in LVS and covers
93,231 um². Its wiring loads the first amplifier, so it settles about 3 ns too late at
both slow corners, its hold-loop margin at ff_cold falls below 55 deg, and its slower
settling lifts the coefficient by 0.1 to 0.3% against its schematic (design note
"Extracted first integrator in the models configuration"). The model's settling residual
is a single-pole estimate, so its SNDR and SFDR leave out most of that error.

.. image:: coefficient_seeds.png

.. image:: modulator_tt_spectrum.png

.. image:: int1_layout.png

.. image:: int1_array.png

The model's output spectrum at -6 dBFS and its SNDR against input level at each corner
are drawn by scripts/plots.py (``make plots``) from the model_sndr runs of the clean CI
run. The spectrum is read from the whole record of 16,384 codes.

.. image:: model_spectrum.png

.. image:: model_sndr.png

Noise
-----

The amplifiers' noise is an estimate, because ngspice has no periodic noise analysis and
its devices are silent in transient. The testbench ota_noise (benches/ota_noise.sp)
holds each amplifier in a continuous-time network that stands for its integrating
phase, with a feedback factor of 0.15 for the first and 0.29 for the second and the
loads of the loop benches, and runs .noise on the voltage across the integrating
capacitor. The switched circuit holds that voltage when phase 2 ends. The sample is
treated as white noise folded over the Nyquist band, so the 160 kHz band holds one
fiftieth of its variance. The first integrator's error reaches the output with a power
gain of 3/8 at the notch, and the second integrator's with 1. A sum of the noise
density over the aliases of the notch gives the same figures within 0.05 dB. The
figures come from ``signoff sim signoff/lasso_notch.toml ota_noise --corner tt,ss_hot``
(run build/noise, amplifier schematics). The sign-off itself leaves the bench out,
because no row reads it.

.. list-table::
   :header-rows: 1

   * - Source, in-band, input-referred
     - Budget
     - tt
     - ss_hot
     - Source of the figure
   * - First amplifier
     -
     - -79.6 dBFS
     - -78.7 dBFS
     - estimate from .noise, schematic
   * - Second amplifier
     -
     - -78.9 dBFS
     - -78.2 dBFS
     - estimate from .noise, schematic
   * - Both amplifiers
     - -80 dBFS
     - -76.2 dBFS
     - -75.4 dBFS
     - estimate from .noise, schematic
   * - kT/C of one path of 8 units
     - -85 dBFS
     - -84.7 dBFS
     - -84.1 dBFS
     - 4kT/C over the oversampling ratio

Both amplifiers together exceed their budget by about 4 dB at tt and 5 dB at ss_hot.
The model adds this noise to each integrator's state as a white sample a clock, with
its sigma from the same .noise estimate in its own block deck. The estimate leaves out
the hold phase, in which each amplifier's output noise is sampled onto the capacitors
that read its output.

Changes against the published design
------------------------------------

lasso-notch takes one stage of the MASH band-pass modulator in chapter 2 of "Design of
Band Pass ΣΔ Modulators with High Performances in 0.18-µm CMOS Technology" (doctoral
thesis, University of Pavia). That design cascades two fourth-order band-pass stages,
each built as two parallel paths, for a WCDMA IF near 70 MHz.

.. list-table::
   :header-rows: 1

   * - Item
     - Published design (section)
     - lasso-notch
     - Reason
   * - Architecture
     - MASH of two fourth-order stages, four zero pairs with a = 12/8 to 15/8 (2.3)
     - one second-order stage, one zero pair with a = 13/8
     - the body-area-network band is 160 kHz wide, so one zero pair at OSR 50 meets
       56 dB
   * - Paths
     - two paths at half the clock rate (2.3.1)
     - one path
     - at 16 MHz one path settles in SKY130, and one path has no path mismatch
   * - Clock and IF
     - 180 MHz, IF 70 to 73.74 MHz, 10 MHz band (2.1)
     - 16 MHz, IF 6.415 MHz, 160 kHz band
     - SKY130 amplifiers settle more slowly for each milliwatt
   * - Quantizer
     - 5-bit flash (2.4.3)
     - 3-bit flash of StrongARM comparators with differential-difference inputs
     - seven comparators keep the flash's power and load small, and one zero pair
       needs no more levels for 56 dB
   * - Amplifiers
     - two-stage Miller with RC compensation and discrete-time CMFB, 80 and 65 dB
       (2.4.1)
     - the same topology, cascoded first stage, clear function
     - the unity-gain clear gives the common-mode loop a defined start
   * - Unit capacitor
     - 50 fF poly-poly, 150 fF at the first integrator (2.4.4)
     - 50 fF cap_mim_m3_1 throughout
     - kT/C at 400 fF is about -85 dBFS a path at OSR 50
   * - DAC
     - resistive string (2.4.4)
     - seven capacitor elements a side, switched to the ladder's references
     - the thermometer code drives the elements directly
   * - Second integrator
     - no chopping
     - top-plate and output choppers
     - moves the second amplifier's offset and flicker noise out of the band

Open items
----------

The rows marked open above, and the model's estimates, stand on signoff/pending with
their reasons. The model's noise is an estimate from .noise and kT/C, and its peak is
the highest of twelve input levels, which moves by about a decibel when the comparator
offsets move within their 0.6 mV reading.
