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
weighting. The figures below are from the drawn cells, extracted,
preamp_noise at each locked corner of design/baira_design.toml. On the
schematic the parts were 66.8, 58.4 and 84.9 uV (preamplifier) and 30.8, 25.2
and 44.5 uV (latch over the gain).

=================================  ========  =========  ========  ======
Noise at the comparator input      typical   slow_cold  fast_hot  Budget
=================================  ========  =========  ========  ======
Preamplifier, uV rms               67.5      59.3       85.2
Latch over the gain, uV rms        31.5      25.9       45.5
Total, uV rms                      74.5      64.7       96.6      120
Latch at its own input, uV rms     216       193        263
Latch integration time, ps         140       240        100
=================================  ========  =========  ========  ======

With the previous 24/2 um input pair the same testbench read 114.5, 57.2 and
128.0 uV (preamplifier, latch, total) at fast_hot, over the budget, because
its gain was 4.66. The 48/1 um pair raises the gain to 5.99 at fast_hot and
its larger drain capacitance narrows the band a little, which lowers both
parts.

Results
-------

Every figure is from the drawn preamplifier, latch and bias, extracted, made
by the design decks of design/baira_design.toml (outside sign-off) through
``signoff sim design/baira_design.toml preamp_noise latch_delay bias_wake
--corner typical,slow_cold,fast_hot`` (each also through ``make design
DECK=bench CORNER=corner``). The trip point is from the comparator testbench
of signoff/baira.toml with ``--samples 0``, and the offset sigma from the
comparator_offset_sigma row with ``--samples 16``. The figures at the
crossings are in Crossings, from the schematic.

=====================================  ========  =========  ========  ==============  ============
Figure                                 typical   slow_cold  fast_hot  Budget           Testbench
=====================================  ========  =========  ========  ==============  ============
Noise at the input, uV rms             74.5      64.7       96.6      120              preamp_noise
Preamplifier gain                      6.88      7.46       5.78                       preamp_noise
Preamplifier bandwidth, MHz            39.6      35.7       44.3                       preamp_noise
Gate capacitance on INP, fF            231       239        217       280              preamp_noise
Tail drain-source voltage, V           0.424     0.365      0.502     0.1 or more      preamp_noise
Decision at 50 uV, ns                  1.32      2.00       1.04      10               latch_delay
Decision at 50 uV after -0.62 V, ns    1.36      2.17       1.05                       latch_delay
Bias settled to 2%, ns                 171       96         173       250              bias_wake
Power-down current from VDDA, nA       3.5       1.9        88.9      well under 200   bias_wake
Supply while converting, uA            38.9      36.2       41.6                       bias_wake
Trip point without mismatch, mV        -0.007    -0.007     -0.057    0.5 at the input comparator
Offset sigma, 16 samples, mV           0.95                           1.4              comparator
=====================================  ========  =========  ========  ==============  ============

Two changes separate these figures from the earlier schematic. First, the
input pair is now drawn and written as eight 6/1 um fingers a side in place of
one 48/1 um device, and the narrower fingers run at a higher gate-source
voltage. On the rewritten schematic the gain falls from 7.15, 7.78 and 5.99
to 6.88, 7.46 and 5.78, the tail drain-source voltage from 0.473, 0.415 and
0.551 V to 0.424, 0.365 and 0.502 V, and the noise rises from 73.6, 63.6 and
95.9 uV to 76.1, 66.0 and 98.8 uV at typical, slow_cold and fast_hot (the
same testbenches with ``--schematic``). Second, the extraction adds the drawn
wiring and gives its devices pre_layout=0, with which the kit's model leaves
out the overlap and fringe estimates that it adds for a schematic. Against
the rewritten schematic the extracted cells read 10 to 14 fF less on INP
(231 against 243 fF at typical), 1.1 to 1.9 MHz less bandwidth and 1.3 to
2.2 uV less noise.
The decision times, the bias wake-up and the supply currents move by a few
percent or less.

The gate capacitance includes the Miller part of the gain, so it grows with
the gain and is largest at slow_cold. The latch offset sigma alone is 3.8 mV
(16 samples at typical, inputs at 0.8 V), which is 0.53 mV at the comparator
input with the typical gain, inside the 0.8 mV budget. The comparator and bias
draw 39.1 uA from VDDA while converting at typical, bench current included.
The power-down current includes the bench source and is taken from a
transient with the clock running. The trip point without mismatch is read on
the fine pass's 50 uV steps, so it only shows that the trip lies within one
step of zero.

Layout
------

The preamplifier, the latch and the bias are drawn by layout/baira_preamp.py,
layout/baira_latch.py and layout/baira_bias.py, which place the kit's PCells
one at a time through KLayout's Python module and draw their own wires, vias,
ties and pins (layout/kit.py holds the layer numbers, the PCell call and the
contact and via cuts). ``make`` writes their GDS under build/gds/. Each cell
has its own configuration of kind analog, with DRC, LVS, extraction and one
row that its drawing can break, and each is simulated as extracted in every
converter bench, in the model's parameter decks and in the design decks. The
2 fF of estimated wire on each preamplifier output stays in baira_comparator
until the core is assembled.

Devices drawn as fingers are written in the schematics as repeated instances
of one finger each, as the extraction holds them. The kit's model divides the
gate fringe capacitance by ng, so a pair written with ng reads about 18% less
input capacitance than the same fingers written apart (see the failure note
on the input pair).

.. image:: baira_preamp.png
   :width: 30%
.. image:: baira_latch.png
   :width: 30%
.. image:: baira_bias.png
   :width: 30%

The preamplifier (left), 28.2 x 69.5 um, is a mirror image about its vertical
axis. The input pair is one row of eighteen 6/1 um fingers: a dummy at each
end with every terminal on TAIL, and between them eight two-finger units in
the order ABBA BAAB (A is XINP, B is XINN), each with its drain between its
fingers. The gates are contacted below the pair and the drains above it. The
INP and INN rails cross at the axis, and so do the OUTP and OUTN rails, so
each net has one inner and one outer half. The six 1/2 um tail devices form
one row centred under the pair, with NBIAS contacted on the axis. The rppd
loads are vertical strips beside the axis with a dummy strip on each outer
side, both ends of each dummy on VDDA, and the two band-limit capacitors sit
side by side at the foot of the loads. TAIL is labelled, because the noise
testbench probes it.

The latch (middle), 17.7 x 32.8 um, is a mirror image about its vertical axis,
with the INP, DIFFN and LATN side on the left. From the input end upwards it
holds the stacked tail (four 2/0.13 um fingers), the input pair, the
cross-coupled devices with the reset switches, and at the far end the output
latch and the clock gate. The input pair is one row of eighteen 1.5/0.5 um
fingers in the order D AABB BBAA BBAA AABB D. Each pair of buses (INP and
INN, DIFFN and DIFFP, LATN and LATP) changes tracks at the axis, so both
nodes of a pair see the same wiring. DIFFP, DIFFN, LATP, LATN and LCLK are
labelled for the noise testbench.

The bias (right), 8.0 x 7.2 um, holds the power-down inverter, the series
transmission gate, the NBIAS pull-down and the 1/2 um diode in one nmos row
over the VSS rail, with the two pmos in one NWell above it. The diode keeps
the orientation of the preamplifier's tail devices, gate along y, so that it
can be placed beside them in the macro.

Rows of the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~

The extracted figures are from ``signoff run`` of each configuration
(``make cells``), the schematic figures from ``signoff sim CONFIG BENCH
--schematic`` at each corner. Each configuration ends SIGNOFF PASS.

=========================================  ========  =========  ========  =======
Row                                        typical   slow_cold  fast_hot  Limit
=========================================  ========  =========  ========  =======
preamp_input, INP side, extracted, fF      230.8     239.4      216.7     280
preamp_input, INN side, extracted, fF      230.8     239.5      216.7     280
preamp_input, schematic, fF                243.4     253.0      226.9
latch_trip, extracted, mV                  0.045     0.135      -0.146    +/-3
latch_trip, schematic, mV                  -0.053    -0.013     -0.095
bias_settle, extracted, ns                 168.3     96.0       164.9     250
bias_settle, schematic, ns                 168.2     96.0       164.8
=========================================  ========  =========  ========  =======

preamp_input (signoff/preamp.toml) takes the current into each input at
1 MHz with both inputs at 0.7 V, the outputs on the latch held in reset plus
2 fF, and the tail biased from baira_bias on the bench current. The extraction
reads lower than the schematic because its devices carry pre_layout=0, with
which the model drops the overlap capacitance that it assumes for a schematic,
and the drawn wires take its place (about 20 fF on each input at slow_cold).
latch_trip (signoff/latch.toml) drives each latch input from VDDA - 0.4 V
through a 0.5/52 um rppd with a 9.5 x 9.5 um cap_cmim, as the preamplifier's
load and band-limit capacitor do, and ramps INP as the comparator testbench
does. Its largest extracted figure, 0.146 mV, is 0.024 mV at the comparator
input at the lowest preamplifier gain. bias_settle (signoff/bias.toml) feeds
IBIAS from the bench source with its 1 pF pin starting at VDDA, releases PDA
through a kit buffer and loads NBIAS with six 1/2 um devices in place of the
preamplifier's tail. It counts the bias as settled at the last time that the
summed tail current is more than 2% from its final value.

Systematic offset
~~~~~~~~~~~~~~~~~

The trip point of the drawn comparator without mismatch, with the extracted
bias, is -0.007, -0.007 and -0.057 mV at the comparator input at typical,
slow_cold and fast_hot, that is -0.008, -0.008 and -0.065 mV at the converter
input with the attenuations of 0.883, 0.890 and 0.878 that the model bench
measured in the clean-clone CI run of commit bdf0c1b, against the budget
of 0.5 mV for the drawn comparator and sampler (``signoff sim
signoff/baira.toml comparator --samples 0`` at the three corners, or ``make
design DECK=comparator CORNER=...``). The
comparator testbench resolves 50 uV steps, so these show that the trip lies
within one step of zero at typical and slow_cold and one step below it at
fast_hot. The offset row's 48 samples of the whole converter on the drawn
comparator span -1.95 to 1.37, -1.56 to 1.37 and -2.73 to 1.37 mV at the three
corners (clean-clone CI run of commit bdf0c1b). With mismatch the same
testbench on the drawn cells gives an offset
sigma of 0.95 mV over 16 samples at typical, against 1.01 mV on the
schematic (0.87 and 1.15 mV at slow_cold and fast_hot, which no row judges).

Faults in the drawn cells
~~~~~~~~~~~~~~~~~~~~~~~~~

Both circuit faults patch the layout script and the schematic together, and
their fault entries rebuild the cell's GDS, so the patched cell is the one
that is extracted and simulated. Each was run on a patched copy of the
project, once with the cell still simulated from its schematic (before its
layout key, in copies made by hand) and once with the three cells drawn and
extracted (``make fault-run``, whose comment gives the bias fault's form).

==============================  ===================  ==========  =========  =========
Fault                           Figure at fast_hot   Clean       Schematic  Drawn
==============================  ===================  ==========  =========  =========
IBIAS switch left out of bias   powerdown supply_ua  0.158 uA    5.264 uA   5.263 uA
Band-limit capacitors left out  noise_estimate       75.56 dB    72.35 dB   72.54 dB
                                dr_db
==============================  ===================  ==========  =========  =========

The band-limit fault only moves a noise figure, which the 70 dB row does not
reach and the project's 74 dB goal on the dynamic range does. The sign-off
can't aim a fault at its goals check, so the fault's entry runs a check of its
own, ``python3 benches/noise_estimate.py --goal`` (``make noise-goal``). It
simulates the model's parameter decks at fast_hot through ``signoff sim``,
computes the dynamic range with the model bench's own function, and prints
"dynamic range below the 74 dB goal" and exits 1 when the figure is below
74 dB. With only the preamplifier drawn, the same fault read 72.14 dB against
75.45 dB clean.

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
