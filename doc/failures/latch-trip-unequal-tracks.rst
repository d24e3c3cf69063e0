Latch trip point moved by unequal bus tracks
============================================

The first drawn latch passed DRC and LVS, but its extracted netlist put the
trip point at -0.508 mV at typical, -0.119 mV at slow_cold and -0.949 mV at
fast_hot (latch_trip row, signoff run signoff/latch.toml), against -0.052,
-0.012 and -0.093 mV on the schematic. At fast_hot that is 0.16 mV at the
comparator input, a third of the 0.5 mV budget for the drawn comparator and
sampler.

Cause
-----

The devices were mirror images about the axis, but each pair of buses ran on
two parallel tracks, one for each net. The DIFFN bus lay next to the input
pair's gate ends and the DIFFP bus next to the cross-coupled gates, and the
INP gate bus lay closer to the drains than the INN one. In the extracted
netlist DIFFN coupled 0.517 fF to INP and DIFFP 0.288 fF to INN, and the
LATP track, nearer the pmos row, gave LATP 1.215 fF to VDDA against 1.020 fF
for LATN. The output-latch row was drawn by translation rather than
reflection, so the SET track passed over the LATN landing while the RESET
track missed the LATP one (0.185 against 0.116 fF).

Fix
---

Each pair of buses (INP and INN, DIFFN and DIFFP, LATN and LATP) changes
tracks at the axis, one net bridging on another layer and the other jogging
on Metal2, so each net runs half its length on each track. The output-latch
row is drawn as mirror images. LCLK reaches the tail by two Metal3 lines at
4.6 um either side of the axis, which frees the axis for the gate-bus bridge
on Metal3. The same row then gave 0.045, 0.135 and -0.146 mV, and the
capacitances of the two nodes of each pair to every other net agree within
0.06 fF.
