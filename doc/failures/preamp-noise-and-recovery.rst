Preamplifier noise and recovery
===============================

The first preamplifier (10 uA tail, 80 kOhm loads, 60 fF band-limiting caps)
gave 124.8 uV of noise at fast_hot against the 120 uV budget (preamp_noise,
fast_hot). With a 20 uA tail, 40 kOhm loads and 135 fF the noise met its
budget, but at slow_cold the comparator did not resolve +50 uV one half cycle
after an input 100 mV below INN (latch_delay, slow_cold). The outputs were
still 1.4 mV on the wrong side at the evaluation.

Cause
-----

For a fixed drop across the loads, the input-referred noise power falls with
the product of gm and the output time constant, and a saturated output needs
about eight time constants to come back to within 50 uV times the gain. A
pole at 25 MHz gave 6.5 ns at slow_cold, too slow for the 41.7 ns half cycle.

Fix
---

The tail became 30 uA and the loads 26.7 kOhm, with 135 fF. The pole moved to
35 MHz at slow_cold, the comparator resolves +50 uV after an input 0.62 V below
INN in 2.1 ns, and the noise is 114.5 uV at fast_hot. The comparator and bias
draw 38.7 uA at typical.
