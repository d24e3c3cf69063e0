Notch on the non-overlap cell's SINB track
==========================================

The first run of ``signoff run signoff/nonoverlap.toml`` failed DRC with an
M2.b error on the short SINB track segment. LVS, extraction and the delay row
passed in the same run.

Cause
-----

Three via pads sat close together on that segment and left notches between
them narrower than the minimum Metal2 space.

Fix
---

One Metal2 patch covers the three pads, so the segment has no notch. The next
run passed DRC, and layout/rules.py found the GDS clean.
