Wide bitswitch BP bus too close to VINP
=======================================

When the bitswitch rows were made tall enough for 8 um fingers, the next run
of ``signoff run signoff/bitswitch.toml`` failed DRC in all nine sizes with
one M3.f error each, where the BP bus meets the VINP bus. LVS, extraction
and the settling rows passed in the same run.

Cause
-----

The BP bus runs from above the VINP bus to the top edge, so the taller rows
made it 12.6 um wide. Metal3 wider than 5 um, on a parallel run over 10 um,
needs 0.6 um of space (M3.f), and the bus kept the 0.3 um that it had when
it was narrow.

Fix
---

The BP bus starts 0.6 um above the VINP bus. The next run passed DRC in every
size, and layout/rules.py found each GDS clean.
