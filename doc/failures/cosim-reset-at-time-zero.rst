Registers unknown while PD is high from time zero
=================================================

In logic_cosim with PD held high from the operating point, TOP stayed low
until the first falling clock edge (52 ns) and the other controls were
unknown until the first rising edge, although every register of baira_sar has
an asynchronous clear on PD.

Cause
-----

Icarus runs the clear on the rising edge of pd that the always_ff sensitivity
list names. When pd is already high at time zero, ngspice hands the level to
Icarus before any edge, so the clear never runs and the registers stay x
until the clock reaches them. A kit flip-flop clears on the level, so the
gates and the co-simulation differ for that first cycle.

Fix
---

A bench that starts in power-down raises PD over the first 1 ns of the
transient, which gives Icarus its edge and clears every register at 0.7 ns.
logic_cosim checks the power-down levels at 5 ns, ahead of the first clock
edge, and counts a miss there with PD high from the operating point.
