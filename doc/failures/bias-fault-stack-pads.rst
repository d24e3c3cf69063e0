Metal2 pads of the bias fault's ties under the minimum area
===========================================================

The first layout form of the IBIAS-switch fault failed DRC with four M2.d
errors on a patched copy of the tree (signoff run signoff/bias.toml after the
patch and a rebuild of the GDS, drc). LVS passed.

Cause
-----

The fault ties the switch gates to the rails on Metal3 through Metal1 to
Metal3 via stacks. A stack's Metal2 is only the end pads of its two cuts,
0.29 by 0.21 um, which is under the 0.144 um2 minimum area of Metal2.

Fix
---

The patch draws a 0.4 um square of Metal2 at each of the four stacks. The
patched copy then passed DRC and LVS.
