Analog core
===========

baira_analog is every analog leaf placed as drawn and joined by the wires
between their pins. layout/baira_analog.py reads the built GDS of each leaf
into one layout, places it as a cell instance at a fixed point, and draws the
top-plate routes, the bitswitch row's buses, the control channel and the
supplies itself, into build/gds/baira_analog.gds. It uses no router. The
core's schematic is spice/baira_analog.spice, which holds no estimated wire
load, and its sign-off is signoff/analog.toml.

.. image:: baira_analog.png
   :width: 600

The picture shows Metal2 to TopMetal2 of the core as drawn (``make
picture``).

Floorplan
---------

The array sits at the origin. Its TOPP bar runs along its top edge and its
TOPN bar along its bottom edge, both on TopMetal2, and the two bars are mirror
images about the array's horizontal axis (y = 73.34 um). The comparator
column lies on that axis to the right of the array: the sampler, the bias,
the preamplifier and the latch, in that order. The preamplifier and the latch
are placed with their x and y swapped, so that the axis of each cell lies on
the array's axis, with INP below it and INN above. The bitswitch row runs
under the array with the reference selector at its left end, and the control
channel runs under the row.

========================  ====================  ====================================
Item                      Place, um             Orientation
========================  ====================  ====================================
baira_cdac                origin                as drawn
baira_sampler             (163.0, 73.34)        as drawn, its axis on the array's
baira_bias                (182.0, 71.74)        as drawn, NBIAS on the axis
baira_preamp              (192.0, 73.34)        x and y swapped, inputs at the left
baira_latch               (264.0, 73.34)        x and y swapped, inputs at the left
baira_refsel              (-33.3, -40.0)        as drawn, left end of the row
bitswitches BP8 to BP0    from (-5.7, -40.0)    abutted, 12.8 um apart
baira_nonoverlap          (64.0, -40.0)         as drawn, between the two groups
bitswitches BPD to BP7    from (88.83, -40.0)   abutted, BP7 ending at the array's
                                                right edge
========================  ====================  ====================================

The core is 334.1 x 200.6 um (0.067 mm2), with its pins on its left edge
(VINP, VINN, VRH, VRF, VRL, VCM, IBIAS, VDDA, VSS) and its bottom edge (SMP,
TOP, HI9 to HI0, COARSE, LEN, CLK, PDA, DEC).

Top plates
----------

The TOPP route leaves the right end of the array's TOPP bar on TopMetal2,
2 um wide, runs right to x = 171.2 um and comes down to 11.6 um above the
axis. The TOPN route is the same shape mirrored about the axis. Each ends on
a via stack to Metal3, which reaches the sampler's exit on its edge, and a
Metal4 bus to the preamplifier's input. Both routes lie over a grounded
Metal5 shield along their whole length outside the array, where the array's
own ring already lies under them, and both buses lie over a grounded Metal3
shield from the sampler to the preamplifier. The lines that cross under the
TOPN side (the sampler's SIN, REF, BN, VRL and VINN, the bias's PDA, IBIAS
and supplies, and the Metal4 VSS bus) cross only under a shield, and the
TOPP side has the same shields with fewer lines under them. No line runs
along a route on its shield; the nearest parallel line, TOP, runs up the
column 9.6 um left of the TOPN route. The preamplifier's outputs run on Metal4 along the axis over
its loads to the latch, 1.5 um apart.

BN leaves the array's BN bar on Metal3 under the array's ring and under the
TOPN route's shield, to the sampler.

Bitswitch row
-------------

Each bitswitch sits at the foot of its own group's trunk. BP8 and BP7 drop
straight from their trunks onto their switches, and the other groups come
down their trunks to one of four Metal3 tracks under the array and along it
to their switch, so no bottom-plate track crosses another on the same metal.
The left group runs BP8, 6, 4, 2 and 0 from the left corner, the right group
BPD, 1, 3, 5 and 7 towards the right corner. The sizes of each group abut, so
their VRL, VREFH and VINP buses, rails and well join without wires; each
size's BP bus stops 0.3 um short of the cell's edges for that reason. The
three buses cross the gap over the non-overlap cell on Metal5. The reference
selector feeds VREFH into BP8's switch over 5 um of Metal3, and VINP and VRL
leave over the selector to the core's left edge.

Control lines
-------------

HI9 to HI0, SMP and COARSE run on Metal4 straight down from their cells to
the core's bottom edge. SIN, SINB, REFB and REF, the non-overlap cell's
phases, run on Metal3 tracks of the channel under the row, from which each
bitswitch takes its own on Metal4. SIN, SINB and REF continue to the right
end of the channel and up the comparator column on Metal2 to the sampler,
beside VINN, VCM and IBIAS, which enter at the core's left edge on the
channel. TOP and PDA come up the column from the bottom edge, and LEN, CLK
and DEC run on Metal2 between the latch and the bottom edge, outside the
array.

Supplies
--------

VSS runs along the foot of the row on Metal1 and joins the array's ring and
the route shields on Metal5. VDDA steps between the rail heights of the row's
cells on Metal1 and goes up the column on Metal2. The comparator column has a
Metal4 VDDA bus 20 um above the axis and a VSS bus 20 um below it, with a
stub to each cell's rail.

Sign-off
--------

signoff/analog.toml lists baira_analog with its layout beside every leaf
with its own, so the core's LVS finds each leaf's subcircuit and a deck that
instantiates the core simulates its flat extraction. The core passed DRC,
and its LVS matched 373 devices and 175 nets on each side. layout/rules.py
finds the core's GDS clean.

==========  ============================================  =========  =========  =========  =========
Row         Figure                                        Limit      typical    slow_cold  fast_hot
==========  ============================================  =========  =========  =========  =========
core_offset input-referred offset without mismatch, one   +/-1.0 mV  -0.0003    -0.0003    -0.0003
            fine conversion of the mid-fine input after
            PD release, mV
==========  ============================================  =========  =========  =========  =========

The figures are from ``signoff run signoff/analog.toml`` in the clean-clone
CI run of commit 96aa821. Each is word 256, the ideal code of the mid-fine input, so the offset
lies within half a fine LSB (0.098 mV) of zero at every corner.

Two planted faults run with the configuration. The sampler's TOPN exit left
out of the core's script (tests/faults/topn_exit_left_out.patch) fails LVS,
and so does the array's fault of one unit on the wrong bottom plate, rebuilt
into the core by ``make core LEAF=baira_cdac``.

Budgets
-------

sizing/core_wiring.py reads the core's flat extraction and each leaf's own,
maps every leaf's ports onto the core's nets, and takes the wires between
cells as the core's capacitance less the sum of its leaves' on the same pair
of nets. It writes sizing/tables/core_wiring.csv (``make core-budget``). The
figures below are from ``make core-budget`` on the tree of commit 96aa821.

==========================================  ==================  ==========  ==========  ======
Budget                                      Worst               Wires       Limit       Result
==========================================  ==================  ==========  ==========  ======
Digital net to TOPP or TOPN                 SIN to TOPN         0.062 fF    0.1 fF      met
P bottom plate to TOPP or TOPN              BPD to TOPN         0.074 fF    1 fF        met
TOPP minus TOPN                                                 0.24 fF     5 fF        met
TOPP, every extracted capacitor             420.3 fF            12.5 fF     650 fF      met
TOPN, every extracted capacitor             469.7 fF            12.3 fF     650 fF      met
Core area                                   334.1 x 200.6 um                243.5 um    missed
                                                                            wide
==========================================  ==================  ==========  ==========  ======

The top-plate totals hold no device capacitance. With the devices, the
weights deck of the model bench samples 5.62 pF on each top plate at typical
(the plain typical run of the clean-clone CI run of commit 96aa821). The
same deck on the leaves alone, from a copy of signoff/baira.toml without the
core in its lists (``make leaves-compare BENCH=model CORNER=typical
SAMPLES=0``, run on the tree that became commit 190deb6), samples 5.58 pF, so the core's wires add about 40 fF
with the devices that they reach. About 5.1 pF of it are the 512 units. The
sampling pedestal that the same deck measures is 54, 27 and 123 uV at
typical, slow_cold and fast_hot on the core.

The area misses the plan's width. The plan counted 70 um for the sampler and
comparator column, but the drawn preamplifier alone is 69.5 um long with its
loads laid along the axis, and the latch follows it on the same axis, so the
column takes 145 um and the core 334 um against the plan's 243.5 um. The
macro's budget of 0.08 mm2 would need the logic and rings under a row of
that width to stay within 0.013 mm2. The width stands in the pending list.

In the converter
----------------

signoff/baira.toml and design/baira_design.toml list baira_analog with its
layout beside every leaf. The converter decks (convert_typical, convert,
offset and powerdown), the model's weights deck and the agreement's
transistor run instantiate the core and simulate its flat extraction, with
the logic by co-simulation. The trip-point, noise and comparator decks
instantiate the comparator's leaves and simulate their own extractions. One
run of each deck at typical was read before the core's key was added: each
converter deck's cells held the core's flat subcircuit and no schematic copy
of it, and the model's weights deck, which the project writes itself, now
drops its own copy of every cell that the corner's netlist defines.

Design failures met while assembling the core are in doc/failures:
core-schematic-includes, core-shield-wide-space, bitswitch-abutted-bp,
core-ibias-over-bias-fault and weights-op-output-latch.
