Comparator offset of the first cut
==================================

The first comparator had an offset sigma of 2.27 mV (comparator testbench,
typical, 16 samples), above the 1.4 mV budget at the comparator.

Cause
-----

The latch had 4/0.5 um inputs and minimum-size (1/0.13 um) cross-coupled
devices. Alone it had 8.5 mV of offset sigma (16 samples at typical), about
1 mV at the preamplifier's input. The cross-coupled pairs gave most of it.
With the latch's mismatch switched off the comparator gave 1.22 mV, so the
preamplifier was close to its 0.98 mV estimate.

Fix
---

The latch inputs became 12/0.5 um and both cross-coupled pairs 4/0.5 um, which
brought the latch to 3.8 mV, and the preamplifier's input devices grew from 32
to 48 um2. The comparator then gave 1.15 mV. The latch still decides 50 uV in
2 ns at slow_cold.
