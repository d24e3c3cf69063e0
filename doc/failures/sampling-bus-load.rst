Sampling slower than its budget at slow_cold
============================================

The first sizing of the sampling gates (0.16 um of nmos and of pmos a unit) gave
a sampling time constant of 12.55 ns in dac_settling at slow_cold, against the
12 ns budget, and the 1-unit group BP0 was left 59 uV (0.30 fine LSB) from its
final value when the top plates opened. The figures were sample_tau_ns and
sample_worst_lsb0_uv of that run.

Cause
-----

The sizing took the load as the 512 units alone. The source resistor also
charges the bottom-plate buses (0.61 pF of estimated wire load in
baira_cdac), and the 20 fF trunk of a small group is twice its own unit, so a
group at the minimum width settled more slowly than the 256-unit group.

Fix
---

sizing/switches.py now adds the buses to the load, aims at 11 ns and gives
every group at least the width-to-load ratio of the 256-unit group, which sets
0.25 um a unit and 0.7 um for the 1-unit groups. The same corner then gave
11.16 ns and 5.4 uV.
