Weights deck without an operating point on the drawn comparator
===============================================================

With the preamplifier, latch and bias extracted, the weights deck of the
model bench and of the agreement stopped at slow_cold, plain and at samples
2 and 4, with ``Dynamic gmin stepping failed``. True gmin and source stepping
failed after it, and only the transient operating point converged, which the
parameter runner rightly refuses. The other corners and samples converged.
This came from a whole ``signoff run signoff/baira.toml --only spec`` on the
drawn cells. The weights deck is the only converter deck that solves an
operating point, because its AC analysis of the top-plate capacitance needs
one, and it was fragile before (see the note on the bias sense source).

Cause
-----

The extraction of the preamplifier gives the body of each of its four rppd
strips (two loads and two dummies) a node of its own, named after the strip's
corner (net_0_5_16_9 and three more), which is joined to VSS, VDDA and the
outputs by capacitors alone, 5 to 6 fF each to VSS. Such a node has no DC
path. In a copy of the failing plain run, a 1 TOhm resistor from each of the
four nodes to VSS let dynamic gmin stepping complete. That was not the whole
cause, though. With ``.option rshunt=1e12`` in the deck, which puts 1 TOhm
from every node to ground, the 27 model runs converged except slow_cold
sample 5, which failed in the same way and then lost the transient operating
point too (trouble with node vinp). The solver starts from zero volts on every
node, far from the state of the core, whose every source sits between 0.2 and
1.0 V.

Fix
---

The rshunt option was taken out again, and the deck gives the solver a start
with ``.nodeset`` at the levels of its own sources (VINP and VINN 0.2 V, VCM
0.7 V, VRH 1.0 V, VRF 0.3 V, VRL 0.2 V). A nodeset only sets the first guess,
so the circuit and its solution are unchanged. The operating point alone, run
on the netlists of all 27 model runs (three corners, plain and 8 samples
each), then completed dynamic gmin stepping every time with both top plates
at 0.700 V, slow_cold sample 5 and the plain slow_cold run included.
