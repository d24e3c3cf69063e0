Latch noise left out of the comparator estimate
===============================================

The comparator's noise estimate held the preamplifier and its loads alone,
114.5 uV at fast_hot against the 120 uV budget (preamp_noise, design
configuration, fast_hot, schematic). The latch was in reset at that operating
point, so the StrongARM's own noise was missing. A first attempt at the latch
part with the clock low found the regenerated metastable point, the input pair
in triode with 35 mV on its drains and a gain of about 0.01 to the latch
nodes, which gives no usable figure.

Cause
-----

The latch integrates its input pair's noise on the drain nodes for about
90 ps at fast_hot, which is 267 uV at its own input. Divided by the
preamplifier's gain of 4.66 it added 57.2 uV, and the total was 128.0 uV at
fast_hot.

Fix
---

The testbench holds the latch's drain and latch nodes at VDDA through 1 MH
inductors for the operating point, so the .noise run sees the start of the
evaluation, and weights the spectrum by the noise bandwidth of the measured
integration time. Three trial cells at fast_hot did not close the budget.
Capacitors of 31 fF on the latch's drain nodes gave 123.9 uV. A 24/0.5 um latch
pair gave 116.0 uV, but its gate capacitance on the preamplifier outputs
stopped the comparator from resolving +50 uV after the range cycle at
slow_cold. A 45 uA tail, with the loads and capacitors scaled to keep the time
constant, gave 122.8 uV, because the pair's gm/ID and gain fell. The
preamplifier's input pair became 48/1 um (the same 48 um2), which raises gm/ID
from 17 to 24 at typical and the gain to 5.99 at fast_hot. The total is now
95.9 uV at fast_hot, and the recovery from -0.62 V still resolves +50 uV in
2.01 ns at slow_cold.
