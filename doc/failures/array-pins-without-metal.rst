Array pins drawn on the pin layer alone
=======================================

The first array layout failed LVS with 62 nets in place of 14 and every TOPP
finger on a net of its own, and DRC reported Pin.f_M4 and Pin.h (signoff run
signoff/cdac.toml, drc and lvs).

Cause
-----

The TOPP, TOPN and BN buses were drawn only as pin shapes (datatype 2), which
neither Magic nor the rule deck reads as metal, so nothing joined the fingers.

Fix
---

Every pin is drawn on the metal's drawing layer as well, with the pin shape and
the label on top. The same run then passed DRC and LVS.
