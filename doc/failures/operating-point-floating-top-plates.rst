Operating point of the whole converter at slow_cold
===================================================

The first convert run at slow_cold stopped before its transient. Gmin stepping,
source stepping and the transient operating point all failed, and every node
ended as nan (convert bench, slow_cold, schematic).

Cause
-----

d_cosim does not evaluate the logic during the operating point, so every
control reads low there. TOP is then low and both top plates, like several
switch-driver nodes, are joined only to capacitors and to the junctions of off
switches. At the typical corner that leakage was enough to fix their voltages,
but with the ss models the matrix is as good as singular. The same run passed
with the tt models at 0 C and 1.08 V, and with the array taken out.

Fix
---

The decks that run the whole converter start with ``uic`` from a power-up,
and PD rises 20 ns into the run. The logic forces its power-down levels from PD
alone (``top`` high, every other control low), so they hold before a clock
edge has cleared the registers.

A first try held PD high from time zero. The bridge then read PD as high from
the start, the logic saw no input event, and d_cosim passed none of its outputs
on, so TOP stayed low and the first conversion of the slow_cold run read 0 with
its top plates near VRL. With PD rising at 1 ns the top plates reach VCM within
20 ns.

PD first rose 1 ns into the run. In one mismatch sample of the offset bench at
slow_cold (sample 9 of the sign-off run) the PD receiver's output, which starts
the power-up in mid-rail, never fell below the bridge threshold before PD
rose. The logic again saw PD high from its first evaluation, TOP was never
passed on, and the conversion read 53 for an input of 256.5 LSB, an apparent
offset of -39.6 mV. Holding PD low for the first 20 ns gives the receiver time
to settle low, so PD always arrives as a rising edge. The same sample then read
251 (-0.98 mV).
