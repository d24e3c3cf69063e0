Trip point moved by the output latch
====================================

The first comparator run without mismatch put the trip point at +3 mV instead
of near zero (comparator testbench, typical, schematic).

Cause
-----

The StrongARM outputs drove a NAND latch directly. The gate capacitance that
each output sees depends on the state the latch holds, so the two outputs were
loaded unequally and the comparator favoured its previous decision. A slow
ramp from below, with DEC low on every earlier cycle, showed it as an offset.

Fix
---

Each StrongARM output drives one identical inverter, and the inverters set and
reset a NOR latch. Both outputs are high in reset, so both inverters are in the
same state when an evaluation starts. The same run then gave -0.007 mV.
