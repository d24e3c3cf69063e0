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

Each input device is 24/2 um (48 um2), which gives a pair offset sigma of
0.80 mV from the kit's 3.9 mV um. The tail is six copies of the bias diode
(30 uA), so each device runs at 0.63 uA/um and gm/ID 17 at typical
(sizing/tables/gmid_nmos.csv). The rppd loads of 26.7 kOhm drop 0.4 V, which
leaves the pair 0.3 V of drain-source voltage at slow_cold. A 135 fF cap_cmim
on each output sets the pole near 40 MHz at typical. It is the smallest load
that keeps the noise under 120 uV at fast_hot and the largest that lets the
outputs recover from the range cycle (INP 0.62 V below INN) and still resolve
+50 uV one half cycle later.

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

Results
-------

Every figure is from the schematic. The preamplifier's noise is a .noise
estimate of a clocked circuit at the latch's reset operating point, with the
output noise integrated from 1 kHz to 10 GHz and divided by the low-frequency
gain. The input-referred spectrum of this amplifier stays flat above its pole,
so it cannot be integrated directly.

=====================================  ========  =========  ========  ==============  ============
Figure                                 typical   slow_cold  fast_hot  Budget           Testbench
=====================================  ========  =========  ========  ==============  ============
Noise at the input, uV rms             87.6      75.0       114.5     120              preamp_noise
Preamplifier gain                      5.67      6.24       4.66                       preamp_noise
Preamplifier bandwidth, MHz            40.2      35.4       46.3                       preamp_noise
Gate capacitance on INP, fF            213       216        208       about 250        preamp_noise
Tail drain-source voltage, V           0.417     0.368      0.480     0.1 or more      preamp_noise
Decision at 50 uV, ns                  1.36      1.99       1.13      10               latch_delay
Decision at 50 uV after -0.62 V, ns    1.38      2.13       1.13                       latch_delay
Bias settled to 2%, ns                 171       96         173       250              bias_wake
Power-down current from VDDA, nA       3.3       1.2        89.2      well under 200   bias_wake
Trip point without mismatch, mV        -0.007    -0.007     -0.007                     comparator
Offset sigma, 16 samples, mV           1.15                           1.4              comparator
=====================================  ========  =========  ========  ==============  ============

The latch offset sigma alone is 3.8 mV (16 samples at typical, inputs at
0.8 V), which is 0.68 mV at the comparator input with the typical gain, inside
the 0.8 mV budget. The comparator and bias draw 38.7 uA from VDDA while
converting at typical, bench current included (bias_wake). The power-down
current includes the bench source and is taken from a transient with the clock
running.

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
