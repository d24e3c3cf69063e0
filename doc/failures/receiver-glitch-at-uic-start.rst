Top plates left off VCM after a start-up glitch
===============================================

Two of 16 mismatch samples of the offset testbench at slow_cold read codes 0
and 11 for the mid-fine input (about -50 and -48 mV of offset). The other 14
samples, all 16 at typical and the runs without mismatch were within 2 mV. In
the failing runs TOP stayed low from time zero, through power-down and
through the whole conversion, so the top plates were never connected to VCM
and floated near 0.2 V. SMP, HI and DEC behaved normally.

Cause
-----

Each testbench starts with ``uic``, so every node of the kit buffers that
receive PD and CLK starts at 0 V. The second inverter of each buffer drives
its output high until the first one has charged, and the logic saw PD and
CLK high for 7 to 10 ps about 20 ps into the run. In the failing samples, PD
fell again a few picoseconds before CLK, and after that the co-simulation
never passed TOP's change to ngspice. TOP is the OR of PD and two registers,
so the logic itself held it high, but the bridge output stayed at 0 even
through the power-down at 20 ns. The failing sample, rerun with the earlier
power-down timing (release at 100 ns, ibias pin starting at 0 V), failed in
the same way. Which sample is hit depends on a few picoseconds of timing in
the receivers, which mismatch moves, so a passing set of samples from an
earlier netlist does not show that the hazard was absent.

Fix
---

VDDD ramps from 0 V over the first nanosecond in the convert,
convert_typical, offset and powerdown testbenches. Inputs and internal nodes
of the receivers then rise with the supply, and the logic sees no edge before
PD rises at 20 ns. The failing sample, rerun with the ramp, read code 266
(+1.9 mV) and TOP rose 200 ps after PD. The logic_cosim testbench starts in
the same way and was not changed.
