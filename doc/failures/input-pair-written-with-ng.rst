Input pair written with ng
==========================

With the drawn input pair written as one 48/1 um device with ng=8 on each side,
the preamplifier's schematic read 208.1 fF of input capacitance at slow_cold,
where the same schematic without ng had read 252.4 fF (signoff sim
signoff/preamp.toml preamp_input --schematic, slow_cold). The layout, which
Magic extracts as sixteen 6/1 um devices, read 239.6 fF.

Cause
-----

The kit's sg13_lv_nmos model divides its gate fringe capacitance parameter by
ng, so a device written with fingers carries less gate capacitance than the
same fingers written as separate devices. The schematic then under-read the
capacitance on the top plates by 44 fF and no longer agreed with the
extraction that the benches simulate once the cell has its layout.

Fix
---

Each side of the pair is written as eight repeated 6/1 um instances, as the
extraction has them. The same run then read 253.0 fF at slow_cold, within
0.3% of the undivided device.
