Top-plate bus shield too close to the preamplifier
==================================================

The first core that passed DRC and LVS had four M3.e violations in
layout/rules.py, at the right end of the Metal3 shields under the TOPP and
TOPN buses to the preamplifier's inputs.

Cause
-----

Each shield ran on into the preamplifier's cell, where it came 0.23 um from
the cell's own Metal3 near its outer edge. A shield is wider than 0.39 um,
so it needs 0.24 um over a parallel run of more than 1 um (M3.e). The
sign-off's DRC of the same GDS had passed without reporting it.

Fix
---

The shields stop 0.5 um before the preamplifier. The lines that pass under
the buses all lie left of that point, so every crossing keeps its shield.
The next run of layout/rules.py found the core clean.
