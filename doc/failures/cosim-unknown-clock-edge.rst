Double clock edges through the input bridge
===========================================

The first co-simulation of the SAR logic behind its bridges ran a whole
conversion in six cycles instead of twelve. A plain ngspice run of
baira_digital with ideal sources showed every control changing twice on each
clock edge, 0.4 ns apart.

Cause
-----

The adc_bridge that reads CLK had in_low at 0.3 and in_high at 0.7 of the
digital supply. Between the two it passes the unknown state, so a 1 ns clock
edge reaches Icarus as 0 to x and then x to 1. Verilog counts both as a
posedge, and every register clocked twice.

Fix
---

Each adc_bridge into the logic now has in_low equal to in_high (half the
digital supply), so its output never passes through unknown. The kit buffer
ahead of the bridge keeps the edge short, and logic_cosim counts the cycles
of three conversions at every corner, so a return of the fault fails it.
