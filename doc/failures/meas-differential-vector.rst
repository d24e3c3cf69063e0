Differential vector missing in a measure
========================================

The first run of dac_settling failed every measure written as
``find v(topp,topn)``, with ``no such vector as v(topp,topn)``, because the deck
saves only single node voltages.

Fix
---

A difference is written as ``par('v(topp)-v(topn)')``, which ngspice evaluates
from the saved nodes.
