Timestep too small at clock edges
=================================

Runs with mismatch stopped now and then with ``Timestep too small`` a few
hundred picoseconds into a CLK edge, naming clk, ibias, nbias or inn as the
trouble node. One to three of every 16 samples were lost (comparator and a
latch-only offset testbench, typical, 16 samples). Runs without mismatch did
not stop.

Cause
-----

The stall moves with any small change of the circuit or of the time steps, so
its source was not found. An extra 5 fF on DEC, a different supply for the DEC
load or another tstep each cleared one failing sample and failed another.
Setting rshunt=1e12, itl4=100, gmin=1e-10, abstol=1e-10, vntol=1e-5,
method=trap or a wire capacitor on CLK did the same. maxord=1 cleared the
latch testbench but stopped one comparator sample and took three times the CPU.

Fix
---

The comparator, latch_delay and bias_wake testbenches set ``trtol=1``, which
bounds the truncation error more tightly. Nine later runs of 16 samples
(comparator and latch-only) passed without a stop, at about 60% more CPU. The whole-converter testbenches use the
same cells and clock edges and can meet the same stall.

The whole-converter testbenches (convert, convert_typical, offset and
powerdown) hold the SAR logic as XSPICE devices, and for those ngspice reduces
the truncation tolerance to 1 on its own (the log reads ``Reducing trtol to 1
for xspice 'A' devices``). The ``trtol=1`` that the offset testbench set was
therefore without effect and was removed, and the default tolerance is out of
reach for these testbenches, so the run time of the converter was cut by
fewer transistors and shorter runs instead. The KLU solver was tried on
dac_settling at typical and had used over 190 s of CPU without finishing,
against 29 s for the whole run with the Sparse solver, so the testbenches keep
Sparse.
