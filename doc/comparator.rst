Comparator and bias
===================

The comparator is a resistively loaded NMOS-pair preamplifier that drives a
StrongARM latch. The preamplifier runs continuously, and a capacitor on each
output limits its noise bandwidth. The latch evaluates while CLK is low and LEN
is high, and an SR latch behind it holds DEC through reset until the next
evaluation. DEC is 1 when V(INP) > V(INN) at the evaluation. The bias mirror
takes the 5 uA bench current on a diode, and the preamplifier's tail mirrors
its gate line NBIAS.

Cells
-----

================  =====================================  ==========
Cell              Ports                                  Parameters
================  =====================================  ==========
baira_preamp      INP INN OUTP OUTN NBIAS VDDA VSS       none
baira_latch       INP INN CLK LEN DEC VDDA VSS           none
baira_bias        IBIAS PDA NBIAS VDDA VSS               none
baira_comparator  INP INN CLK LEN NBIAS DEC VDDA VSS     none
================  =====================================  ==========

baira_comparator is a parent of the preamplifier and the latch, with 2 fF of
estimated wire on each preamplifier output. OUTP - OUTN has the sign of
INP - INN.

Preamplifier
------------

Each input device is 48/1 um (48 um2), which gives a pair offset sigma of
0.80 mV from the kit's 3.9 mV um. The tail is six copies of the bias diode
(30 uA), so each device runs at 0.31 uA/um and gm/ID 24 at typical
(sizing/tables/gmid_nmos.csv). The short, wide device is chosen for its gain,
which refers the latch's own noise down to the comparator input. The rppd
loads of 26.7 kOhm drop 0.4 V, which leaves the pair 0.25 V of drain-source
voltage at slow_cold. A 135 fF cap_cmim on each output sets the pole near
40 MHz at typical. It is the largest load that lets the outputs recover from
the range cycle (INP 0.62 V below INN) and still resolve +50 uV one half cycle
later.

Latch
-----

LCLK = LEN and not CLK is made by a NOR of CLK and the inverted LEN, followed
by two inverters. While LEN is low the NOR output does not move, so a running
clock draws no current from VDDA. The StrongARM input pair is 12/0.5 um and
both cross-coupled pairs are 4/0.5 um, which gives 3.8 mV of latch offset
sigma. Its tail is two stacked 4/0.13 um devices to reduce the leakage in
power-down, when the preamplifier holds the latch inputs at VDDA. Each latch
output drives one identical inverter, and the inverters set and reset a NOR
latch. Both latch outputs are high in reset, so the inverters load them equally
whatever DEC holds. The latch alone decides 0.1 mV in 2.2 ns at slow_cold
(sizing/tables/latch_delay.csv).

Bias
----

The diode is 1/2 um, so 5 uA runs at gm/ID 8. The low gm/ID keeps the off
current of the preamplifier's tail small at fast_hot, where the long sg13_lv
devices have the lower threshold. With PDA high a transmission gate opens
IBIAS from the diode and an NMOS pulls NBIAS to VSS. The bench's PMOS output
device then rises to VDDA and its current stops. The switch devices are at the
minimum length because the short devices leak less.

Noise
-----

The noise is a .noise estimate. ngspice has no periodic noise analysis and its
devices are silent in a transient, so the noise of the clocked comparator is
built from two small-signal runs in benches/preamp_noise.sp and added in power.

The preamplifier part is taken with the latch in reset, both inputs at the
top-plate common mode of 0.7 V. Its differential output noise is integrated
from 1 kHz to 10 GHz and divided by the gain at 1 kHz. The input-referred
spectrum of this amplifier stays flat above its pole, so it cannot be
integrated directly.

The latch part is taken on a second latch alone, with its clock low, LEN high
and both inputs at the preamplifier's output common mode from the first
operating point. With the clock low the operating point is the regenerated
metastable one, where the input pair sits in triode with about 35 mV on its
drains and a gain of about 0.01 to the latch nodes, so it says nothing about
the evaluation. The testbench therefore holds both drain nodes and both latch
nodes at VDDA through 1 MH inductors, which sets the operating point of the
start of the evaluation and leaves the nodes free above 1 kHz. The
input-referred spectrum of the differential drain voltage is weighted by a
single pole with the noise bandwidth 1/(2T) of an integration over the time T
and integrated from 1 kHz to 1 THz. T is read from a transient of a third
latch, from LCLK crossing VDDA/2 to the latch nodes falling 10% below VDDA,
which is when the cross-coupled pairs take over. The result is divided by the
preamplifier's gain at 1 kHz.

This rests on three assumptions. The latch is an integrator over T with its
inputs held by an ideal source, since the preamplifier's own output noise is
already in the first part. The noise of the regeneration is left out, which
reads low. The integration on the latch nodes after T is left out too, which
reads high. The testbench prints the weighted area of a white spectrum against
1/(2T) (window_check, 1.00 at every corner) as a known answer for the
weighting. The figures below are from the schematic, preamp_noise at each
locked corner of design/baira_design.toml.

=================================  ========  =========  ========  ======
Noise at the comparator input      typical   slow_cold  fast_hot  Budget
=================================  ========  =========  ========  ======
Preamplifier, uV rms               66.8      58.4       84.9
Latch over the gain, uV rms        30.8      25.2       44.5
Total, uV rms                      73.6      63.6       95.9      120
Latch at its own input, uV rms     220       196        267
Latch integration time, ps         119       194        88
=================================  ========  =========  ========  ======

With the previous 24/2 um input pair the same testbench read 114.5, 57.2 and
128.0 uV (preamplifier, latch, total) at fast_hot, over the budget, because
its gain was 4.66. The 48/1 um pair raises the gain to 5.99 at fast_hot and
its larger drain capacitance narrows the band a little, which lowers both
parts.

Results
-------

Every figure is from the schematic, made by the design decks of
design/baira_design.toml (outside sign-off) through ``make design DECK=bench
CORNER=corner``, which writes into build/design/bench-corner. The offset sigma
is the comparator_offset_sigma row of signoff/baira.toml, run with
``signoff sim signoff/baira.toml comparator --samples 16``. The figures at the
crossings are in Crossings.

=====================================  ========  =========  ========  ==============  ============
Figure                                 typical   slow_cold  fast_hot  Budget           Testbench
=====================================  ========  =========  ========  ==============  ============
Noise at the input, uV rms             73.6      63.6       95.9      120              preamp_noise
Preamplifier gain                      7.15      7.78       5.99                       preamp_noise
Preamplifier bandwidth, MHz            40.8      36.6       45.8                       preamp_noise
Gate capacitance on INP, fF            242       252        225       about 250        preamp_noise
Tail drain-source voltage, V           0.473     0.415      0.551     0.1 or more      preamp_noise
Decision at 50 uV, ns                  1.33      1.95       1.11      10               latch_delay
Decision at 50 uV after -0.62 V, ns    1.35      2.01       1.11                       latch_delay
Bias settled to 2%, ns                 171       96         173       250              bias_wake
Power-down current from VDDA, nA       3.4       1.6        90.1      well under 200   bias_wake
Supply while converting, uA            39.1      36.8       41.8                       bias_wake
Trip point without mismatch, mV        -0.007    -0.007     -0.007                     comparator
Offset sigma, 16 samples, mV           1.01                           1.4              comparator
=====================================  ========  =========  ========  ==============  ============

The gate capacitance includes the Miller part of the gain, so it grows with
the gain and is largest at slow_cold. The latch offset sigma alone is 3.8 mV
(16 samples at typical, inputs at 0.8 V), which is 0.53 mV at the comparator
input with the typical gain, inside the 0.8 mV budget. The comparator and bias
draw 39.1 uA from VDDA while converting at typical, bench current included.
The power-down current includes the bench source and is taken from a
transient with the clock running. The trip point without mismatch is read on
the fine pass's 50 uV steps, so it only shows that the trip lies within one
step of zero.

Testbenches
-----------

The comparator testbench feeds both inputs as top plates (0.7 V through
100 Ohm with 5 pF) and ramps INP. A coarse pass at 1 mV a cycle over +/-10 mV
finds the first evaluation that gives DEC = 1, and a fine pass at 50 uV a cycle
over +/-0.6 mV around it gives the trip point as the mean of the last two
evaluated inputs. One run takes about 18 s of CPU.

The comparator, latch_delay and bias_wake testbenches set ``trtol=1``. With
the default, one or two runs in 16 mismatch samples stopped with a timestep too
small a few hundred picoseconds into a clock edge.
