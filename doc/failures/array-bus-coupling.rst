Array weights and top-plate budget missed in the first layout
=============================================================

The first drawn array, with uniform 4.65 um columns and the bottom-plate
tracks 0.4 um wide on Metal4, passed DRC and LVS, but its extracted netlist
gave a worst normalised weight error of 0.163 unit on BP7, against 0.1, and
TOPN to ground plus twice the TOPP to TOPN coupling came to 355.5 fF, against
350 fF (signoff extract of signoff/cdac.toml, capacitances read from the
extracted netlist at the typical unit value).

Cause
-----

Facing TOPP and TOPN plates 2.13 um apart coupled by 138 fF, which the budget
counts twice, and the outer N columns faced the ring's VSS plates. The Metal4
tracks coupled to the top plates, and the groups with one unit a row carry
the longest track for each unit, so their units held about 0.1 fF more towards
TOPP than those of BP8. A copy of the later layout with its tracks removed
gave every group the same 0.40 fF for each unit.

Fix
---

Like columns moved to 4.2 um and unlike ones to 5.1 um, the same mean pitch,
which cut the coupling to 119 fF, and the tracks went to Metal3, 0.2 um wide,
with a Metal4 pad under each unit and Metal4 trunks. The order of the tracks
in a row was then chosen by extracting all 120 orders. Metal5 or Metal4
shields on VSS over the column gaps were tried and left out, because they
changed neither the weights nor the coupling and raised the capacitance to
ground by 13 to 56 fF. The cdac_weights testbench then gave 0.045 unit and
303.6 fF at typical.
