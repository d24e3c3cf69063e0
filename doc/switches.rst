Switches
========

Every bottom plate of the P array has its own bitswitch, which connects it to
VINP while sampling and then to VREFH or VRL by its HI bit. The sampler holds
both top plates on VCM and carries the N array's bottom-plate switches. The
reference selector makes VREFH from VRH in the coarse range and from VRF in
the fine one. The non-overlap cell makes the shared sampling gates (SIN,
SINB) and the reference enable (REF, REFB) from SMP, so no reference switch
is on while a sampling switch is. Each of these cells is drawn by its own
script in layout/ and simulated as extracted in every converter bench.

Cells
-----

=====================  ==============================================  ===============
Cell                   Ports                                           Size, um
=====================  ==============================================  ===============
baira_bitswitch_uN     BP VINP VREFH VRL SIN SINB REFB HI VDDA VSS     12.80 x 25.43
baira_sampler          TOPP TOPN VCM VINN VRL BN TOP SIN SINB REF      13.61 x 18.27
                       VDDA VSS
baira_refsel           VREFH VRH VRF COARSE VDDA VSS                   22.60 x 14.64
baira_nonoverlap       SMP SIN SINB REF REFB VDDA VSS                  19.01 x 10.87
=====================  ==============================================  ===============

The ten groups of sizing/tables/bitswitch_groups.csv give nine sizes, named
by their units (u256 to u1); groups 0 and D share baira_bitswitch_u1.
spice/bitswitch_netlist.py writes each size's schematic from that table, and
layout/baira_bitswitch.py draws each size from the same table, so the two
can't drift apart. ``make netlists`` rewrites the schematics.

Every switch is drawn in fingers of 8 um or less and written one finger an
instance. Magic extracts every finger as its own device, and the converter's
CPU follows the device count (see the failure note on one device a finger),
so a switch takes as few fingers as that width allows. The kit's model
divides the gate fringe capacitance by ng, which is why the schematics repeat
instances rather than use ng.

Bitswitches
-----------

Every size has one floorplan. The interlock (the HI inverter, the two nor3
gates and the VREFH gate drivers) is one row of nine columns at the foot of
the cell, the same in every size, with its seven tracks on Metal3. Above it
the three switches stand side by side: the sampling transmission gate, the
VREFH transmission gate and the VRL nmos, each nmos finger under its pmos
finger. The source and drain strips alternate between the input and BP, so BP
takes the shared strips, and each strip rises on Metal2 to its own Metal3
bus. VRL, VREFH and VINP are 1.5 um buses at the same height in every size,
with pins on both side edges, so the buses can run along the row under the
array. BP is the wide bus at the top edge. SIN, SINB, REFB and HI are Metal4
pins on the bottom edge.

.. image:: baira_bitswitch_u256.png
   :width: 200

The sizing first scaled the VREFH and VRL switches with each group's units.
The drawn array loads a moving plate with far more than its units, mostly
through the coupling between the groups' tracks (526 fF on BP5, 452 fF of it
to other groups), and the middle sizes missed their rows. The sizing now
reads each group's wiring from the array's extraction
(sizing/array_wiring.py into sizing/tables/bottom_plate_wiring.csv) and
widens the reference switches of each group to the msb group's time
constant. The sampling switches keep their sizes, because all plates move
together while sampling.

======  =========  =========  =========  =========  =================
Size    VINP TG    VREFH TG   VRL nmos   Wiring     Settling, ns
        um         um         um         fF         (slow_cold)
======  =========  =========  =========  =========  =================
u256    64.0       7.7        5.15       1041.8     27.78
u128    32.25      4.5        3.0        834.7      23.88
u64     16.35      2.95       1.95       756.9      23.35
u32     8.4        1.8        1.2        526.2      22.80
u16     4.4        0.85       0.6        245.9      23.06
u8      2.45       0.5        0.35       156.7      24.23
u4      1.45       0.3        0.3        98.5       19.21
u2      0.95       0.3        0.3        70.2       13.92
u1      0.7        0.3        0.3        34.1       11.08
======  =========  =========  =========  =========  =================

The widths of a transmission gate are those of its nmos and of its pmos
alike. The wiring is every capacitance of the group's net in the array's
extraction; for u1 it is BP0's, the larger of BP0 and BPD.

Sampler
-------

Each top-plate switch is one pmos of seven 7 um fingers (49 um) beside a
1 um nmos. The two pmos are mirror images about the cell's axis and share one
poly gate bar and the ptop wire on it, so the charge that they inject when
they open is common to TOPP and TOPN. VCM is collected on Metal2 next to the
axis. Each top plate leaves on Metal3 over the middle of its pmos, TOPP at
the top edge and TOPN at the bottom, with the same width and length. Both
gate drivers sit at the left end of the axis, so both switches see the gate
edge from the same place. The N array's switches (the VINN transmission gate
and the VRL nmos, 4 um each) sit at the right end, away from the top-plate
wires. In the extraction each top plate sees 5.79 fF to VCM and 0.43 fF to
ptop, 27.5 fF of wiring in the whole cell against the 30 fF of the plan's
line for the sampler.

.. image:: baira_sampler.png
   :width: 200

Reference selector
------------------

The VRH pmos (four 8 um fingers) and the VRF nmos (three 8 um fingers) are
turned on their side in the cell's two device rows, the nmos below and the
pmos above. The 3 um VREFH bus of Metal1 to Metal3 runs between the rows and
leaves on the right edge, towards the largest bitswitch; VRH and VRF enter on
the left edge on 1.6 and 1.8 um buses. The break-before-make logic and the
gate drivers form one logic row to the left of the switches, and each
switch's gates are joined by a poly spine at the end where its driver is.

.. image:: baira_refsel.png
   :width: 200

Non-overlap cell
----------------

The non-overlap cell is one pair of logic rows, one nmos and one pmos a
column with their gates joined by poly across five Metal2 tracks. The
replica of the 256-unit group's gate path and its two gate loads end the row.
SIN, SINB, REF and REFB leave on Metal3 at the top edge.

.. image:: baira_nonoverlap.png
   :width: 200

Rows
----

Each cell has its own configuration of kind analog with the three locked
corners and one row that its drawing can break. Each passed with zero DRC
errors and an LVS match (``make cells``). The figures below are from the
extracted layouts, from ``signoff run`` of each configuration on the
committed tree.

=================  =========================================  ==========  =========  =========  =========
Row                Figure                                     Limit       typical    slow_cold  fast_hot
=================  =========================================  ==========  =========  =========  =========
sampler_pedestal   change of V(TOPP) - V(TOPN) as the top     +/-500 uV   -6.78      -1.76      -14.05
                   switches open, uV
refsel_settling    VREFH within 1/4 fine LSB after a COARSE   35 ns       6.31       9.26       5.19
                   edge, ns
nonoverlap_delay   SMP falling to REF rising, ns              28 ns       2.49       3.65       1.93
settle_u256        BP within 1/4 fine LSB after a HI edge,    35 ns       22.38      27.78      17.56
                   ns (worst size)
=================  =========================================  ==========  =========  =========  =========

The sampler's bench loads each top plate with its array as one cap_cmim of
512 units and the comparator's 0.23 pF, holds the P array's bottom plates on
VINP (0.2 and 0.8 V through 1 kOhm) and the N array's on BN through the
cell's own switches, and opens the top switches from a kit buffer. Both top
plates sit at VCM when they open, so the two input levels give the same
pedestal. The row measures the difference between the charges that the two
top switches inject, which gate coupling onto one top plate alone moves.

The reference selector's bench feeds VRH and VRF through 100 Ohm, drives
COARSE from a kit buffer and loads VREFH with the 256-unit group as one
cap_cmim of 2.56 pF and 60 fF for the bus along the row and the other
switches' drains. The worst case is the falling edge at slow_cold. The
smaller of the two gate drives never rose above 11 mV in these runs, so the
two switches are never on together.

The non-overlap cell's budget comes from the range cycle. The latch
evaluates 41.7 ns after the rising edge at which SMP falls, and the top
plates must have settled to 1/4 fine LSB by then. In the array's design
testbench (``make design DECK=dac_settling CORNER=slow_cold``, which prints
range_from_reference_ns) the range step takes 9.9 ns from REF rising with
every leaf drawn. The budget was set before the switches were drawn, from
13.4 ns that a copy of that deck measured with the switches' schematics (a
copy not kept), as 41.7 - 13.4 ns rounded down to 28 ns, and it is kept
because it is the tighter one. The bench
loads the phases with every sampling, VRL and REFB gate that they drive and
an estimate of their wires (40 fF on SIN and SINB, 25 fF on REFB, 15 fF on
REF).

The bitswitch bench drives, one size after another, each size's group as
one cap_cmim of its units to a top plate held at 0.7 V, plus the group's
drawn wiring as a plain capacitor. VREFH comes at 1.0 V through 200 Ohm (the
reference source and the selector), VRL at 0.2 V through 100 Ohm. The row
takes the worse of the rising and the falling edge; the falling edge, through
the VRL nmos, is the slower one in every size.

In the converter
----------------

Every converter bench, the model's weights deck and the agreement's
transistor run simulate the flat extraction of the analog core, which holds
every switch as drawn and the wires between the cells; the logic runs by
co-simulation. The converter's own figures are on the datasheet.

Before the core was drawn, one conversion of the mid-fine input after a PD
release without mismatch read an offset of -0.0003, -0.0003 and -0.196 mV at
typical, slow_cold and fast_hot with every leaf extracted and the wires
between them as estimates (``make design DECK=offset CORNER=...`` on the tree
of commit 6b718a0). The offset bench resolves one fine LSB
(0.195 mV), so the drawn sampler and comparator together stay within one
LSB of zero, against the plan's budget of 0.5 mV for them. On the drawn core
the same conversion reads -0.0003 mV at every corner (analog core page).

Offset with mismatch
--------------------

In the clean-clone CI run of commit 5c2319e, with every leaf extracted, the
offset row's 48 samples span -2.93 to 3.91 mV at typical, -2.54 to 3.71 mV at
slow_cold and -3.52 to 4.69 mV at fast_hot. The row is met (8 mV), but the
sigma over 16 samples is 1.82 mV at typical and 2.24 mV at fast_hot, against
the plan's budget of 1.6 mV and against 0.87 and 1.13 mV in the run of commit
bdf0c1b, in which the switches were single devices written with ng.

Copies of the tree with the kit's mismatch turned off (mm_ok=0) in parts of
the switches first seemed to point at the bitswitches, with sigmas from 0.87
to 1.51 mV over 8 and 16 samples. Those copies were edited by hand and are
not kept, because they can't be compared: the kit's agauss draws no number
for a device whose mismatch is off, so each copy also drew different mismatch
for the comparator, whose devices follow the switches in the netlist.

``make offset-split`` (doc/offset_split.py) makes the comparison on the same
comparator draws. It runs the offset bench at typical on two copies of the
committed tree with the comparator and the bias placed ahead of the switches
in spice/baira_analog.spice and the switches simulated from their
schematics, one with the switches' mismatch on and one with it off. Its 8
samples gave -0.98, 0.20, 0.78, -0.98, -1.56, 1.37, -0.78 and -0.78 mV with
the switches' mismatch and the same without it, except sample 2 (0.00 mV),
one code apart.

So the switches add at most one code to the offset, and the spread is the
comparator's, in this netlist order a high draw of its mismatch against the
0.95 mV sigma of the comparator testbench. The offset row's own samples are
still above the plan's budget, so the item stays in signoff/pending until the
comparator's offset is looked at in the converter, where its preamplifier
recovers from the range cycle before the first fine decision.

On the drawn core the extraction lists the devices in another order, so the
offset row draws new mismatch for every device. In the clean-clone CI run of
commit 96aa821 its samples span -2.34 to 1.56 mV at typical, -2.15 to 1.37 mV
at slow_cold and -2.73 to 2.54 mV at fast_hot, a sigma of 0.96, 0.84 and
1.19 mV. Two sets of 16 draws a corner, one above the plan's 1.6 mV and one
below it, do not settle the sigma, so the item stays open.

Design failures met while drawing the switches are in doc/failures:
bitswitch-via-pad-notches, nonoverlap-track-notch,
bitswitch-middle-groups-slow, converter-cpu-one-device-a-finger,
bitswitch-wide-bus-spacing and meas-repeated-at-batch-end.
