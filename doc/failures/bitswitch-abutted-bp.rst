Abutted bitswitches would join their bottom plates
==================================================

The core's floorplan abuts the bitswitches of each group, so that their
VRL, VREFH and VINP buses, rails and wells join without wires. Reading the
drawn cell before the core was placed showed that each size's BP bus
covered the whole width of the cell at its top edge, so two abutted sizes
would have shorted their bottom plates. No run was made with the short.

Cause
-----

The BP bus was drawn edge to edge when each size was proved alone, where
nothing lies beside it.

Fix
---

The BP bus stops 0.3 um short of both side edges, so two abutted buses keep
the 0.6 um that Metal3 wider than 5 um needs (M3.f). The bitswitch
configuration passed again with DRC, LVS and all nine settling rows, and the
core's LVS matched every bottom plate.
