Crossings
=========

The locked corners move the process, the supply, the temperature and the
passives together, slow with low supply, cold and high-value passives, fast
with high supply, hot and low-value passives. A block whose margin rests on a
ratio of a device to a passive, such as the preamplifier's gain (gm times a
poly resistor), the recovery time constant (a resistor times a MIM
capacitor) or the tail headroom, can have its worst case where the two move
apart. The same holds for fast devices at the low supply, where leakage and
common modes meet the least headroom. The four crossings of
design/baira_design.toml cover these cases.

=============================  =======  ======  ===========  ========
Crossing                       Process  Supply  Temperature  Passives
=============================  =======  ======  ===========  ========
slow_cold_typical_passives     ss       1.08 V  0 C          typical
fast_hot_low_supply            ff       1.08 V  85 C         typical
slow_fast_passives             ss       1.08 V  0 C          bcs
fast_slow_passives             ff       1.32 V  85 C         wcs
=============================  =======  ======  ===========  ========

The supply of the logic (vddd) follows VDDA at every crossing. Each block's
shortest testbench runs once at each crossing, without mismatch, through
``make crossings``, which writes into build/design/crossings. The budgets are
those of Comparator and bias (Results) and of BAIRA architecture (Budgets).
Most of them are set at one locked corner, and they are applied at every
crossing here.

Comparator and bias
-------------------

Every figure below is from the schematic, with the 48/1 um preamplifier input
pair, in one run of ``make crossings`` (design/baira_design.toml). Every
comparator-side testbench works and meets its budget at every crossing, and no
block needed a change for them.

The noise is the .noise estimate of Comparator and bias (Noise), the
preamplifier part and the latch part over the preamplifier's gain added in
power. The latch testbench's known-answer check (window_check) read 1.00 and
the resistor noise check (resistor_noise_ratio) read 1 at every crossing.

.. list-table:: preamp_noise
   :header-rows: 1

   * - Figure
     - slow_cold_typical_passives
     - fast_hot_low_supply
     - slow_fast_passives
     - fast_slow_passives
     - Budget
   * - Noise at the input, uV rms
     - 67.6
     - 101.6
     - 72.6
     - 83.7
     - 120
   * - Preamplifier part, uV rms
     - 62.3
     - 87.7
     - 67.1
     - 73.4
     -
   * - Latch part over the gain, uV rms
     - 26.2
     - 51.3
     - 27.6
     - 40.2
     -
   * - Latch at its own input, uV rms
     - 194
     - 266
     - 191
     - 271
     -
   * - Latch integration time, ps
     - 188
     - 130
     - 184
     - 91
     -
   * - Preamplifier gain
     - 7.39
     - 5.20
     - 6.94
     - 6.74
     -
   * - Preamplifier bandwidth, MHz
     - 41.3
     - 47.2
     - 47.2
     - 35.4
     -
   * - Gate capacitance on INP, fF
     - 245
     - 241
     - 236
     - 240
     - about 250
   * - Tail drain-source voltage, V
     - 0.416
     - 0.539
     - 0.418
     - 0.548
     - 0.1 or more
   * - Output common mode, V
     - 0.699
     - 0.667
     - 0.736
     - 0.862
     -
   * - Load resistance, kOhm
     - 26.4
     - 26.8
     - 23.8
     - 29.5
     -

fast_hot_low_supply has the most noise. Its fast devices at 85 C and the low
supply give the lowest gain, 5.20, so the latch part is largest there. The
narrowest band is at fast_slow_passives, where the wcs resistors and capacitors
meet, and the comparator still recovers from the range cycle there in 1.15 ns.

.. list-table:: latch_delay
   :header-rows: 1

   * - Figure
     - slow_cold_typical_passives
     - fast_hot_low_supply
     - slow_fast_passives
     - fast_slow_passives
     - Budget
   * - Decision at 50 uV, ns
     - 1.96
     - 1.52
     - 1.98
     - 1.09
     - 10
   * - Decision at 50 uV after -0.62 V, ns
     - 2.00
     - 1.53
     - 2.00
     - 1.15
     - 10

.. list-table:: bias_wake
   :header-rows: 1

   * - Figure
     - slow_cold_typical_passives
     - fast_hot_low_supply
     - slow_fast_passives
     - fast_slow_passives
     - Budget
   * - Bias settled to 2%, ns
     - 95.7
     - 183.8
     - 95.6
     - 173.5
     - 250
   * - Power-down current from VDDA, nA
     - 1.2
     - 82.0
     - 1.6
     - 90.5
     - well under 200
   * - Preamplifier tail current, uA
     - 28.3
     - 30.1
     - 28.3
     - 30.1
     -
   * - Supply while converting, uA
     - 36.8
     - 39.9
     - 36.9
     - 41.7
     -

The trip point without mismatch (comparator) is -0.007 mV at every crossing,
read on the fine pass's 50 uV steps.

.. list-table:: logic_cosim
   :header-rows: 1

   * - Figure
     - slow_cold_typical_passives
     - fast_hot_low_supply
     - slow_fast_passives
     - fast_slow_passives
     - Required
   * - Errors (cosim_errors)
     - 0
     - 0
     - 0
     - 0
     - 0
   * - TOP fall after the falling CLK edge, ns
     - 0.66
     - 0.48
     - 0.66
     - 0.42
     - 0 to 1
   * - Words and ranges
     - 357/0, 1692/1, 170/0
     - 357/0, 1692/1, 170/0
     - 357/0, 1692/1, 170/0
     - 357/0, 1692/1, 170/0
     - 357/0, 1692/1, 170/0

Array, switches and converter
-----------------------------

Every figure below is from the extracted array with schematic switches and
the shared non-overlap drivers, in one run of ``make crossings
CROSSING_BENCHES="dac_settling offset powerdown"`` (design/baira_design.toml).
The offset and powerdown testbenches hold the whole converter. Every block
works and meets its budget or row at every crossing, and none needed a change.

.. list-table:: dac_settling, offset and powerdown
   :header-rows: 1

   * - Figure
     - slow_cold_typical_passives
     - fast_hot_low_supply
     - slow_fast_passives
     - fast_slow_passives
     - Budget or row
   * - Sampling time constant, ns
     - 10.70
     - 7.73
     - 9.86
     - 8.27
     - 12
   * - Sampling error, worst group, LSB
     - 0.015
     - 0.055
     - 0.005
     - 0.025
     - 0.25
   * - MSB settling, coarse, LSB
     - 0.0000
     - 0.002
     - 0.0002
     - 0.001
     - 0.25
   * - MSB settling, fine, LSB
     - 0.001
     - 0.004
     - 0.001
     - 0.006
     - 0.25
   * - Range cycle settling, fine LSB
     - 0.004
     - 0.021
     - 0.001
     - 0.029
     - 0.25
   * - Attenuation
     - 0.901
     - 0.901
     - 0.892
     - 0.909
     -
   * - Break-before-make overlap, V
     - 0.030
     - 0.044
     - 0.031
     - 0.049
     - 0.2
   * - Offset without mismatch, mV
     - -0.0003
     - -0.391
     - -0.0003
     - -0.196
     - +/-8 (offset)
   * - First VALID, us into the run
     - 1.251
     - 1.251
     - 1.251
     - 1.251
     - 2 (wake_conversion)
   * - Power-down current from VDDA, uA
     - 0.0045
     - 0.133
     - 0.0045
     - 0.159
     - 2 (powerdown_current), budget 0.5

The offset without mismatch is the code error at the mid-fine input, so
-0.391 mV is two fine LSB and -0.196 mV one. PD is released 40 ns into the
run, so the first conversion ends 1.21 us after the release.
