A fault aimed at a stretch row
==============================

The planted fault that leaves the preamplifier's band-limiting load out lowers
dr_db to 72.35 dB at fast_hot, which meets the 70 dB dynamic_range row and
misses only the 74 dB stretch row. A second [[fault]] entry with the same patch
and ``fails = "spec:dynamic_range_stretch"`` was added so that the fault would
be caught. In the clean-clone CI run its rerun ended "error run: the check
judged nothing", and the faults check failed.

Cause
-----

A fault run judges only the row that its entry names, and a stretch row is
printed but gates nothing, so the run had no item that could go from pass to
fail.

Fix
---

The entry was removed. The entry aimed at dynamic_range stays and is listed in
the pending list as a miss, with the figures of its rerun (noise_uv 193.0 uV
and dr_db 72.35 dB at fast_hot). ``make model-fault`` runs the model bench on
the patched copy at the three corners and shows the stretch line missed.
