Notches between via pads on the bitswitch strips
================================================

The first run of the bitswitch cells failed DRC in every size
(``signoff run signoff/bitswitch.toml``): 506 errors of M1.b in
baira_bitswitch_u256, fewer in the smaller sizes, and two of M3.b in each
cell, at the REFB track of the interlock. LVS, extraction and the settling
rows ran normally in the same run.

Cause
-----

A switch finger ties its source or drain strip to the Metal2 strap above it
with a row of single Via1 cuts, 0.45 um apart. Each cut has its own Metal1
pad, 0.21 um wide on the 0.16 um strip, so two pads left a notch 0.16 um long
between them, under the 0.18 um of M1.b. On the interlock's Metal3 tracks,
0.2 um wide, the 0.21 um pads of two neighbouring vias stood out by 5 nm and
left a notch 0.06 um wide between them.

Fix
---

The cuts along a strip now sit on one Metal1 pad that runs the length of the
row, and the tracks are drawn 0.21 um wide, as wide as the pads. The next run
passed DRC in all nine sizes, and layout/rules.py found each GDS clean.
