Capacitor arrays and switches
=============================

The P array holds 512 cap_cmim units of 10 fF in groups of 256, 128, 64, 32,
16, 8, 4, 2 and 1 units and one dummy unit, with the top plate (PLUS) on TOPP
and one bottom-plate net a group (BP8 to BP0, BPD). The N array is the same
512 units on TOPN with every bottom plate on BN. Every unit is its own
instance, 2.53 um square (10.0 fF at typical, 11.0 fF at slow_cold). The
netlist spice/baira_cdac.spice is typed out by spice/cdac_netlist.py and is
the LVS schematic of the layout described below, so it holds no wire loads.

Each P group has a baira_bitswitch that puts its bottom plate on VINP, VREFH
or VRL. baira_sampler holds both top plates on VCM and puts BN on VINN or VRL.
baira_refsel feeds VREFH from VRH in the coarse range and from VRF otherwise.
baira_nonoverlap turns SMP into the gates of every sampling switch and the
enable of every reference switch. Every control arrives at VDDD levels and is
decoded on VDDA inside the cells.

Cells
-----

===============  ==========================================================  ==========================================
Cell             Ports                                                       Parameters
===============  ==========================================================  ==========================================
baira_cdac       TOPP TOPN BP8 BP7 BP6 BP5 BP4 BP3 BP2 BP1 BP0 BPD BN VSS    none
baira_bitswitch  BP VINP VREFH VRL SIN SINB REFB HI VDDA VSS                 wn_in wp_in wn_hi wp_hi wn_lo wd
baira_sampler    TOPP TOPN VCM VINN VRL BN TOP SIN SINB REF VDDA VSS         none
baira_nonoverlap SMP SIN SINB REF REFB VDDA VSS                              none
baira_refsel     VREFH VRH VRF COARSE VDDA VSS                               none
===============  ==========================================================  ==========================================

=========================  ===================================================
Control                    Switch that is on
=========================  ===================================================
SMP high (SIN high)        TG from BP to VINP, TG from BN to VINN
SMP low, HI high           TG from BP to VREFH
SMP low, HI low            NMOS from BP to VRL
SMP low (REF high)         NMOS from BN to VRL
TOP high                   TGs from TOPP and TOPN to VCM
COARSE high                PMOS from VREFH to VRH
COARSE low                 NMOS from VREFH to VRF
=========================  ===================================================

Switch sizes
------------

Every switch is at the minimum length of 0.13 um. The sizes come from
sizing/switches.py, which sweeps the on-resistance of sg13_lv devices from 0.2
to 1.0 V at the three corners (sizing/tables/switch_ron.csv) and writes the
chosen sizes to sizing/tables/switch_sizes.csv and
sizing/tables/bitswitch_groups.csv.

The sampling gate sets the largest devices. At slow_cold the nmos and the pmos
are both near threshold at 0.575 V, where one micron of each gives 52.7 kOhm
together, so the gates of the whole array total 128 um of each. With the
1 kOhm source, the 100 Ohm VCM source, the 250 Ohm top switch and 6.22 pF of
array and buses, this gives an estimated time constant of 11.0 ns. A small
group keeps at least the width-to-load ratio of the 256-unit group, because
its 20 fF bus trunk is larger than its units.

=====  =====  =============  =============  =====  ====
Group  Units  wn_in, wp_in   wn_hi, wp_hi   wn_lo  wd
=====  =====  =============  =============  =====  ====
8      256    64.0           7.7            5.15   0.65
7      128    32.25          3.85           2.6    0.35
6      64     16.35          1.95           1.3    0.3
5      32     8.4            1.0            0.65   0.3
4      16     4.4            0.5            0.35   0.3
3      8      2.45           0.3            0.3    0.3
2      4      1.45           0.3            0.3    0.3
1      2      0.95           0.3            0.3    0.3
0      1      0.7            0.3            0.3    0.3
D      1      0.7            0.3            0.3    0.3
=====  =====  =============  =============  =====  ====

Widths are in um. The reference gate and the VRL nmos are sized for about
500 Ohm on the 256-unit group at slow_cold, far below what the 35 ns settling
needs, and scale with the units down to the 0.3 um floor.

The top switch is a 49 um pmos with a 1 um nmos (250 Ohm at 0.7 V and
slow_cold, budget 300 Ohm). Both sides are driven from the same two gate nets,
so the charge injected when the top plates open is common to TOPP and TOPN.
The nmos is kept small because it leaks charge off TOPP while the range cycle
holds that plate near 0 V at fast_hot. The N array uses a 4 um nmos to VRL
and a TG of 4 um nmos and 1 um pmos to VINN, both near 350 Ohm at 0.2 V.
The reference selector has a 32 um pmos to VRH and a 24 um nmos to VRF, about
100 Ohm each at slow_cold, because it carries the current of every group.

Drivers
-------

The sampling and reference switches never conduct at once, and the
non-overlap between them is made once for the whole array. baira_nonoverlap
drives the shared sampling gates (SIN for every nmos, SINB for every pmos)
and the reference enable (REFB to the bitswitches, REF to the N array's VRL
switch). When SMP falls, SINB rises, SIN falls after it, and REFB falls only
once SIN is low. When SMP rises, REFB rises first, and SIN waits until REF is
low and until a replica of the 256-unit group's VREFH gate path has turned
off. The replica has the same devices and gate loads as that path, so it
tracks it over process, supply and temperature, and the smaller groups turn
off sooner.

Inside each baira_bitswitch only VREFH and VRL are interlocked. The VRL gate
is a NOR of REFB, HI and the VREFH nmos gate, and the VREFH enable is a NOR of
REFB, the inverted HI and the VRL gate. The VREFH pmos gate rises one
inverter before the nmos gate falls, so the VRL switch closes only after both
VREFH devices are off. A bitswitch holds 23 devices and baira_nonoverlap 28,
against 47 in each bitswitch and 18 more in the sampler when every cell made
its own non-overlap, so the converter holds 230 fewer transistors.

The turn-off devices of every gate are sized at a fan-out of 100 (wd, and the
sample_driver row of sizing/tables/switch_sizes.csv for the shared gates:
1.4 um of nmos and 2.8 um of pmos for 135.65 um of nmos and 132.65 um of pmos
sampling gates). The turn-on devices stay near the minimum, which slows the
make edges and leaves less leakage in power-down. The largest VREFH gate is
7.7 um, so wd is at the 0.3 um floor in every group.

Logic nmos are at the minimum length, because at fast_hot an off nmos leaks
about 0.5 nA whatever its width and its leakage rises with length
(sizing/tables/switch_leakage.csv). Logic pmos are at 0.2 or 0.3 um.

Layout
------

layout/baira_cdac.py draws both arrays with gdstk as one common-centroid
block, and ``make`` writes it to build/gds/baira_cdac.gds (top cell
baira_cdac). Each unit is drawn as the kit's cmim PCell draws a 2.53 um
square: MIM, a Metal5 plate enclosing it by 0.6 um, 2 x 2 Vmim of 0.42 um and
a TopMetal1 plate 2.52 um wide. The kit's extraction therefore sees every unit
as cap_cmim w = l = 2.53u.

.. image:: baira_cdac.png
   :width: 100%

The picture shows Metal3, Metal4, MIM, TopMetal1 and TopMetal2, and is drawn
by ``make picture`` (layout/render.py) from the built GDS.

Floorplan
~~~~~~~~~

The 32 x 32 active units sit inside one ring of dummy units, 34 x 34 sites in
all, 158.5 um wide and 157.2 um high (24,961 um2 by the area figure of the LVS
check in the run below, budget 25,000 um2). Rows are at a pitch of 4.65 um. The columns run
N P P N, repeated eight times, so the order is mirrored about the centre and
every column has the same kind of neighbour on its mirror side. Two columns of
one kind are 4.2 um apart and two unlike columns 5.1 um, which keeps the mean
pitch at 4.65 um and puts the facing TOPP and TOPN plates 2.58 um apart
instead of 2.13 um. The outer N columns are 5.1 um from the ring.

Group placement
~~~~~~~~~~~~~~~

Every row holds 8 units of BP8, 4 of BP7, 2 of BP6, 1 of BP5 and one unit of a
smaller group. Within a row the 16 P sites are numbered from a shift that
changes from row to row (5 r + 13, modulo 16), and the number of trailing
zeros of each site's number (1 to 16) picks its group: none for BP8, one for
BP7, two for BP6, three for BP5 and four for the smaller group. This spreads
every group along the row. Row 31 - r is row r turned by 180 degrees, so each group is
point-symmetric about the centre of the P sites. BP0 and BPD take the two
central P sites, at column 14, row 15 and column 17, row 16 (columns and rows
count from 0 at the lower left active unit).

=================  ====================================================
Rows               Smaller group
=================  ====================================================
0, 2, 4, ..., 14   BP4, and the same in rows 31, 29, ..., 17
1, 5, 9, 13        BP3, and in rows 30, 26, 22, 18
3, 11              BP2, and in rows 28, 20
7                  BP1, and in row 24
15, 16             BP0 in row 15, BPD in row 16
=================  ====================================================

Top plates
~~~~~~~~~~

A TopMetal1 strap, 1.64 um wide, joins the plates of each column and ends at
the last active unit, because a strap over a ring unit would join that unit's
Vmim (MIM.h). Each P column carries a TopVia2 on its top active plate and a
TopMetal2 finger up to the TOPP bus, which lies over the upper ring row. The N
columns leave the same way downwards to TOPN over the lower ring row, so the
two combs never cross.

Bottom plates
~~~~~~~~~~~~~

Each P unit drops from its Metal5 plate through two Via4, a Metal4 pad and two
Via3 onto a Metal3 track of its group. A row has one track for each of its five
groups, 0.2 um wide at a 0.7 um pitch, and every track runs under the row's
Metal5 plates. It crosses only the gaps between columns, where no strap runs,
and never runs along a gap. Seen from the plate's lower edge the tracks are in
the order BP8, BP6, BP5, BP7 and the smaller group, and in the upper half of
the array the order is mirrored. Of the 120 orders this one gave the smallest
weight error, 0.045 unit against 0.18 unit for the worst order. The sweep of
orders was a one-off design run whose script is not committed. It extracted
each order with ``signoff extract`` and solved the weights from the extracted
capacitances at the typical unit value, which agreed with the cdac_weights
testbench to 0.0001 unit on this order. Its figures can't be made again by a
make target, and only the chosen order's figures below can. The extracted
coupling of a group to TOPP changes with the tracks beside its own, most of
all with the long BP8 track. The tracks of BP8, BP6, BP4, BP2 and BP0 end on
Metal4 trunks under the left side of the ring, and those of BP7, BP5, BP3, BP1
and BPD under the right side.

Every N column has one Metal5 strip under all its units. Below row 0 each strip
drops through two Via4 onto a Metal4 line, and the lines join on the BN bus
under the lower ring row.

The ring's Metal5 plates and TopMetal1 plates are each joined into one band
around the array, with a TopVia1 in every gap between ring units, so both
plates of every dummy are on VSS. LVS drops the dummies as shorted devices.

Pins
~~~~

=======================  =========  ===============================================
Pin                      Layer      Place
=======================  =========  ===============================================
TOPP                     TopMetal2  bus over the upper ring row
TOPN                     TopMetal2  bus over the lower ring row
BP8, BP6, BP4, BP2, BP0  Metal4     trunks under the left ring column, lower end
BP7, BP5, BP3, BP1, BPD  Metal4     trunks under the right ring column, lower end
BN                       Metal4     bus under the lower ring row
VSS                      Metal5     ring, lower left corner
=======================  =========  ===============================================

Sign-off of the array
~~~~~~~~~~~~~~~~~~~~~

signoff/cdac.toml checks the array alone, with the three locked corners: DRC
in the kit's deck, LVS against spice/baira_cdac.spice, extraction, and the
weight row from the testbench benches/cdac_weights.sp with its script
benches/cdac_weights.py. The testbench steps each bottom-plate group by 1 V in
turn with both top plates floating, and reads w_k as the step of
V(TOPP) - V(TOPN). The row judges 512 w_k / sum of w against the group's unit
count. The same testbench ramps each top plate by 1 V with every other port
held, and reads the capacitance from the charge that each port returns. A top
plate's capacitance to ground is what its own bottom plates and the other top
plate do not return. A bottom-plate net's coupling to TOPP outside its own
units is its capacitance to TOPP less its unit count times the smallest
capacitance a unit of any group holds, so the border of a unit's own plate
under its strap counts as part of the unit. BP8, whose track is shortest for
each unit, sets that share and reads zero, and every other group reads low by
its units' share of the BP8 track.

layout/rules.py measures LU.b and the wide-metal spacing rules with
KLayout's Python module, and ``make test`` runs it on the built GDS.

Extracted figures
~~~~~~~~~~~~~~~~~

Extracted layout, testbench cdac_weights of signoff/cdac.toml, from one
``signoff run -j 2 signoff/cdac.toml`` (``make array``). Capacitances are in fF.

=============================================  ========  =========  ========  ======
Figure                                         typical   slow_cold  fast_hot  Budget
=============================================  ========  =========  ========  ======
Worst weight error, unit (BP6)                 0.045     0.042      0.050     0.1
P array to TOPP, units and plate borders       5332.9    5824.0     4842.3
TOPP to ground                                 56.1      56.1       56.1
TOPN to ground                                 65.1      65.1       65.1
TOPP to TOPN                                   119.3     119.3      119.3
TOPP to ground plus twice TOPP to TOPN         294.6     294.6      294.6     350
TOPN to ground plus twice TOPP to TOPN         303.6     303.6      303.6     350
Worst bottom-plate coupling to TOPP (BP4)      0.59      0.59       0.59      1
=============================================  ========  =========  ========  ======

The weights at typical are 255.995, 127.991, 63.955, 31.980, 16.032, 8.023,
4.011, 2.006, 1.003 and 1.003 units for BP8 to BPD. The extraction adds
about 0.4 fF to every 10 fF unit through its plate's border and its strap,
which is why the row judges normalised weights. The bottom-plate coupling is the same at every corner,
because the extracted wiring does not change with the capacitor corner. BP7
holds 0.54 fF, and the smaller groups hold more per unit than BP8 because their
tracks are long for their few units.

DRC found no error and LVS matched at every run. layout/rules.py counted no
violation of LU.b, M1.e, M1.f, M2.e to M5.e, M2.f to M5.f and TM2.bR on the
array. The planted fault, one unit of BP8 dropped onto the BP7 track
(tests/faults/unit_on_wrong_bottom_plate.patch), failed LVS in the same run.
The whole run, ``signoff run -j 2 signoff/cdac.toml``, took 14.0 s of wall
time and 22.5 s of CPU on this machine, against the 5 CPU minutes planned for
extraction, DRC, LVS and the layout fault.

Measured figures
----------------

Extracted array with schematic switches, dac_settling (design deck
benches/dac_settling.sp, configuration design/baira_design.toml, run by
``make design DECK=dac_settling CORNER=...`` and ``make crossings``), with the
bench source impedances, kit buffers on the controls and 0.25 pF on each top
plate for the comparator's gate. The sampling error is the
difference of bottom and top plate against VINP minus VCM at the source,
just before the top plates open, for a 0.8 V step to 1.0 V and for a step to
0.575 V with the 256-unit group coming from VRH. Settling is read 35 ns after
the rising edge, against the end of the cycle, in LSB of that range.

The overlap is the break-before-make figure. For every switch the deck takes
how far its gate has left the off level (the nmos gate above VSS, the pmos
gate below VDDA, the larger of the two for a TG), and for every pair of
switches on one bottom plate the smaller of the two. The overlap is the peak
of that over the run, for the 256-unit group, the unit group and BN, and it
must stay well below the threshold of the switches. The cycles of the deck
hold every change between VINP, VREFH and VRL in both directions.
The two functions of the measure are in benches/overlap.inc, and
tests/test_overlap.py runs them on gate edges of known overlap (0, 0.3, 0.6
and 0.9 V, the worst pair in either order, and a missing node, which gives no
figure).

====================================  ========  =========  ========  ==========
Figure                                typical   slow_cold  fast_hot  Budget
====================================  ========  =========  ========  ==========
Sampling time constant (ns)           8.04      11.52      7.06      12
Sampling error, worst group (LSB)     0.007     0.036      0.024     0.25
MSB settling, coarse (LSB)            0.0002    0.0004     0.001     0.25
MSB settling, fine (LSB)              0.001     0.001      0.007     0.25
Range cycle settling (fine LSB)       0.002     0.002      0.031     0.25
TOPP at the end of the range cycle    0.059 V   0.054 V    0.065 V
Highest TOPP, cycles 3 and 4          0.778 V   0.768 V    0.787 V
Attenuation                           0.901     0.909      0.893
Overlap, worst of three cells (V)     0.038     0.031      0.049     0.2
====================================  ========  =========  ========  ==========

At the four crossings of design/baira_design.toml the same deck gives:

==========================  ========  ========  ========  ========  =========
Figure                      ss, typ   ff, 1.08  ss, bcs   ff, wcs   Budget
==========================  ========  ========  ========  ========  =========
Sampling time constant (ns) 10.70     7.73      9.86      8.27      12
Sampling error (LSB)        0.015     0.055     0.005     0.025     0.25
MSB settling, coarse (LSB)  0.0000    0.002     0.0002    0.001     0.25
MSB settling, fine (LSB)    0.001     0.004     0.001     0.006     0.25
Range cycle settling (LSB)  0.004     0.021     0.001     0.029     0.25
Attenuation                 0.901     0.901     0.892     0.909
Overlap (V)                 0.030     0.044     0.031     0.049     0.2
==========================  ========  ========  ========  ========  =========

The columns are slow_cold_typical_passives, fast_hot_low_supply,
slow_fast_passives and fast_slow_passives. The overlap is set by the small
swing that the bottom plates couple onto an open sampling gate, not by the
drivers. The same figure for the drivers of the first cut, where each
bitswitch made its own non-overlap, was 0.054 V at fast_hot_low_supply, from
the first cut's cells in a copy of the project that is not kept. A first form
of the measure, which counted the gate drive over the lower terminal of each
switch, reached 0.23 V at that corner when SMP rises. That form is not
committed. That is not an overlap
of the drivers: the top plates return to VCM at the same edge and lift the
256-unit bottom plate and VREFH to about 1.29 V, above VDDA (1.08 V), while
both pmos gates are at VDDA.

The analog supply current of the whole converter in power-down is given by
the powerdown testbench (signoff/baira.toml, fast_hot) in the README. The
split between the bottom-plate switches, the sampler and the reference
selector was measured with the drivers of the first cut only, in a deck that
no commit holds, so it is not given here.

The deck takes about 20 to 27 s of CPU at each corner on this machine,
against 50 to 80 s with the drivers of the first cut. The solver tolerance is
reltol = 1e-4, so figures below a few microvolts are at the resolution of the
run. No run with mismatch was made.
