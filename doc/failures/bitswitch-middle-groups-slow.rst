Middle bitswitches slow on the drawn array's wiring
===================================================

The first run of the drawn bitswitches (``signoff run signoff/bitswitch.toml``)
passed DRC and LVS, but two settling rows missed 35 ns at slow_cold: 38.92 ns
for baira_bitswitch_u32 and 37.46 ns for baira_bitswitch_u16, with 37.47 and
35.55 ns on their schematics. The larger and the smaller sizes settled in
31.3 ns or less. The falling edge, through the vrl nmos, was the slow one.

Cause
-----

The sizing scaled the vrefh and vrl switches with each group's units, from
an estimate of 20 fF of trunk and 0.8 fF a unit for the bottom-plate wiring.
The drawn array's extraction gives each group far more, mostly coupling
between the groups' Metal3 tracks: 526 fF on BP5 (452 fF of it to other
groups) and 246 fF on BP4, against 46 and 33 fF in the estimate. A trial
plate moves alone while its neighbours are held on their references, so this
coupling loads it in full, and the middle groups, whose wiring is large
against their units, had the longest time constants.

Fix
---

sizing/array_wiring.py reads the array's extraction into
sizing/tables/bottom_plate_wiring.csv, and sizing/switches.py widens each
group's vrefh and vrl switches to the msb group's time constant on its units
and that wiring (vrl nmos 1.2 um in place of 0.65 um for u32, 0.6 in place of
0.35 um for u16, and wider switches for u128, u64 and u8). The sampling
switches keep their sizes, because every plate moves with its neighbours
while sampling. The next run passed every row, 27.7 ns worst (u256) at
slow_cold.
