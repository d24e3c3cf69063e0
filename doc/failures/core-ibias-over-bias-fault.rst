IBIAS line shorted by the bias fault in the core
================================================

The first core routed IBIAS out of the bias on Metal2 straight down from the
cell's IBIAS strip, across the bias's own area. The core passed DRC and LVS.
The IBIAS-switch fault, rebuilt into the core in a patched copy
(``make core LEAF=baira_bias``, then ``signoff sim signoff/baira.toml
powerdown --corner fast_hot``), did not reach the bench: the core could not
be extracted because "the ports IBIAS and VDDA are shorted". A crash is no
catch.

Cause
-----

The fault ties the series switch's gates on with Metal1-to-Metal3 via
stacks, whose Metal2 pad lies under the core's IBIAS line. The clean bias has
no Metal2 there, so only the patched copy shorted.

Fix
---

IBIAS leaves the strip on Metal2 near its lower end and runs 1.15 um to the
left before it turns down, clear of the switch. The core's DRC and LVS passed
again, and the patched copy read 5.26 uA at fast_hot, which fails
powerdown_current as the fault must.
