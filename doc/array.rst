Capacitor arrays and switches
=============================

The P array holds 512 cap_cmim units of 10 fF in groups of 256, 128, 64, 32,
16, 8, 4, 2 and 1 units and one dummy unit, with the top plate (PLUS) on TOPP
and one bottom-plate net a group (BP8 to BP0, BPD). The N array is the same
512 units on TOPN with every bottom plate on BN. Every unit is its own
instance, 2.53 um square (10.0 fF at typical, 11.0 fF at slow_cold). The
netlist spice/baira_cdac.spice is typed out by spice/cdac_netlist.py, which
also places the estimated wire loads.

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

Estimated wire loads
--------------------

===============  ===================  =====================================================
Net              Load to VSS          Reason
===============  ===================  =====================================================
TOPP, TOPN       150 fF each          top-plate grid on TopMetal1 and the run to the comparator
BP8 to BPD       20 fF + 0.8 fF/unit  bus trunk, and the Metal5 plate and branch of each unit
BN               610 fF               the same estimate over the 512 units on one net
===============  ===================  =====================================================

With the comparator's 0.25 pF gate and the top switch, the measured
attenuation of 0.924 at typical gives 0.42 pF on each top plate, within the
0.65 pF budget.

Measured figures
----------------

Schematic, dac_settling (design deck benches/dac_settling.sp, configuration
design/baira_design.toml), with the bench source impedances, kit buffers on
the controls and 0.25 pF on each top plate. The sampling error is the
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

====================================  ========  =========  ========  ==========
Figure                                typical   slow_cold  fast_hot  Budget
====================================  ========  =========  ========  ==========
Sampling time constant (ns)           7.79      11.16      6.85      12
Sampling error, worst group (LSB)     0.007     0.027      0.024     0.25
MSB settling, coarse (LSB)            0.0002    0.0001     0.001     0.25
MSB settling, fine (LSB)              0.001     0.001      0.007     0.25
Range cycle settling (fine LSB)       0.002     0.002      0.033     0.25
TOPP at the end of the range cycle    0.058 V   0.053 V    0.065 V
Highest TOPP, cycles 3 and 4          0.776 V   0.767 V    0.783 V
Attenuation                           0.924     0.930      0.916
Overlap, worst of three cells (V)     0.039     0.030      0.050     0.2
====================================  ========  =========  ========  ==========

At the four crossings of design/baira_design.toml the same deck gives:

==========================  ========  ========  ========  ========  =========
Figure                      ss, typ   ff, 1.08  ss, bcs   ff, wcs   Budget
==========================  ========  ========  ========  ========  =========
Sampling time constant (ns) 10.34     7.50      9.50      8.04      12
Sampling error (LSB)        0.011     0.055     0.004     0.025     0.25
MSB settling, coarse (LSB)  0.0003    0.002     0.0001    0.001     0.25
MSB settling, fine (LSB)    0.002     0.004     0.001     0.006     0.25
Range cycle settling (LSB)  0.004     0.022     0.001     0.030     0.25
Overlap (V)                 0.030     0.044     0.030     0.049     0.2
==========================  ========  ========  ========  ========  =========

The columns are slow_cold_typical_passives, fast_hot_low_supply,
slow_fast_passives and fast_slow_passives. The overlap is set by the small
swing that the bottom plates couple onto an open sampling gate, not by the
drivers. The same figure for the drivers of the first cut, where each
bitswitch made its own non-overlap, was 0.054 V at fast_hot_low_supply. A
figure that counts the gate drive over the lower terminal of each switch
instead reaches 0.23 V at that corner when SMP rises. That is not an overlap
of the drivers: the top plates return to VCM at the same edge and lift the
256-unit bottom plate and VREFH to about 1.29 V, above VDDA (1.08 V), while
both pmos gates are at VDDA.

The analog supply current of the ten bottom-plate switches, the sampler and
the reference selector in power-down (TOP high, SMP, HI and COARSE low) was
111 nA at fast_hot with the drivers of the first cut, from a transient in a
private leakage deck: 96 nA for the bottom-plate switches, 7.5 nA for the
sampler and 7.8 nA for the reference selector. That deck was not rerun with
the shared drivers. The powerdown testbench of the whole converter
(signoff/baira.toml, fast_hot, schematic) gives 0.158 uA.

The deck takes about 20 to 27 s of CPU at each corner on this machine,
against 50 to 80 s with the drivers of the first cut. The solver tolerance is
reltol = 1e-4, so figures below a few microvolts are at the resolution of the
run. No run with mismatch was made.
