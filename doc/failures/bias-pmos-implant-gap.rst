Bias pmos implants closer than pSD.b
====================================

The first drawn bias cell failed DRC with one pSD.b error between its two
pmos devices, while LVS, extraction and the settling row passed (signoff run
signoff/bias.toml, drc).

Cause
-----

The inverter's pmos and the switch's pmos are placed 1.4 um apart, and each
PCell draws its own pSD 0.18 um beyond its active. The two implants were left
0.23 um apart, under the 0.31 um that pSD.b asks.

Fix
---

The layout script draws one pSD box over both pmos, so the implants merge into
one region. The same run then passed DRC and ended SIGNOFF PASS.
