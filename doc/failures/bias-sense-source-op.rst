Weights deck without an operating point after a sense source
============================================================

To give the datasheet the bias pin's current, a 0 V source was put in series
with the output device of the bench's IBIAS feed. convert_typical read
5.02 uA through it at typical. In the next sign-off run the weights deck of
the model bench stopped at slow_cold samples 2, 5 and 8 with ``Dynamic gmin
stepping failed``, then true gmin and source stepping failed and the
transient operating point ran out of time steps, so the AC analysis of the
top-plate capacitance had no operating point.

Cause
-----

The weights deck is the only converter deck that solves an operating point,
because it needs one for its AC analysis. The feed is shared by every deck, so
the extra branch reached that deck too, and at those three mismatch samples at
0 C the solver no longer converged. The same samples converge with the feed
as it was (a copy of the tree without the source ran the slow_cold samples 1
and 2 through the weights deck).

Fix
---

The source was taken out of the feed, which is again the netlist that passed
every corner and sample before. The datasheet gives the bias current as the
bench's 5 uA reference mirrored one to one into the pin, inside the VDDA
figure, and no deck measures it apart.
