Leakage of long sg13_lv devices at fast_hot
===========================================

The first power-down check drew 119 nA from VDDA at fast_hot (bias_wake,
fast_hot), bench source included.

Cause
-----

The sg13_lv nmos has a reverse short-channel effect, so the longer devices
have the lower threshold. At fast_hot the threshold is 0.34 V at 0.13 um and
0.12 V at 2 um (sizing/tables/gmid_nmos.csv). The 0.5 um series switch, chosen
long to leak less, leaked more, and the 2 um tail of the preamplifier at gm/ID
10.5 leaked about 55 nA with its gate at VSS. The latch leaked about 43 nA,
most of it in the off devices of its logic gates.

Fix
---

The series switch is at 0.13 um, the diode and the tail copies run at gm/ID 8
(1/2 um each), and the latch tail is two stacked devices, which took about
7 nA off the latch. The same check then drew 89 nA with the larger 30 uA tail.
