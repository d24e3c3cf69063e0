Converter CPU with one device a finger
======================================

With every switch drawn in fingers of 2 to 4 um and simulated as extracted,
one offset run of the converter without mismatch at typical (``signoff sim
signoff/baira.toml offset --corner typical --samples 0``) took 91 s of CPU,
against 53 s for the same run on the committed tree with the switches'
schematics written with ng. That is 1.7 times the CPU a clock cycle, which
would have taken the converter past 4.8 s a cycle and the whole CI run past
its 180 CPU minutes.

Cause
-----

Magic extracts every finger as its own device, and the schematics, written
one finger an instance so that the kit's fringe capacitance comes out as in
the extraction, had the same count. The switches went from about 200 to
about 400 PSP devices: 24 fingers in each top switch, up to 32 in the
u256 sampling switches, 28 in the reference selector. A copy of the tree with
each switch merged into one device took 50 s, so the device count alone made
the difference.

Fix
---

The switches are drawn in fingers of up to 8 um, with the same widths and
lengths: the top switches as seven fingers of 7 um, the reference selector
as four and three fingers of 8 um, and each bitswitch with as few fingers of
8 um or less as its width allows (spice/bitswitch_netlist.py). The
converter's extracted netlist holds 413 devices, and the same offset run took
63 s.
