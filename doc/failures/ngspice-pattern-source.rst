No pattern source in this ngspice
=================================

The decision input of logic_cosim was first written as a PAT source. The
ngspice on this machine (ngspice-45) stopped with ``unknown parameter (pat)``
in a plain run of that deck.

Fix
---

The decision pattern is a PWL source with one slot a clock cycle, and its
breakpoints are written as expressions of the clock period. The decisions
expected by the checks are listed next to it in the same deck, so the two
must be edited together.
