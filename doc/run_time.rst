Run time
========

CI may run on a machine with 2 cores and is stopped at 120 minutes, so the
whole run is budgeted at 180 CPU minutes. Almost all of it is spent in the
transistor-level converter, which runs the logic by co-simulation, and in the
model bench. Every figure on this page is CPU time of single-threaded ngspice
runs, each with a core of its own, taken from the run folders' file times
(from the deck's start to its last log) or from ``/usr/bin/time``. The
machine's speed moved by up to a third between runs of the same deck on
different hours, so only figures from one run, or from runs made side by side,
are compared here.

Drawn comparator
----------------

The drawn preamplifier, latch and bias do not make the converter slower.
convert at typical, run side by side on an otherwise idle machine, took 532 s
with the three cells extracted and 531 s with their schematics, and gave the
same six words (``signoff sim signoff/baira.toml convert --corner typical``,
the schematic run from a copy of the configuration without their layout keys,
``git show 6ec79da:signoff/baira.toml > build/schematic.toml``).

With the three cells extracted and the default truncation tolerance, the
convert bench (76 clock cycles) took 396, 406 and 410 s at typical, slow_cold
and fast_hot, 5.2 to 5.4 s a cycle, with seven single-threaded runs on the
8-core machine. In a whole ``signoff run signoff/baira.toml --only spec`` with
eight runs at a time it took 413 to 429 s, 5.4 to 5.6 s a cycle. That is over
the plan's 4.8 s a cycle, and the whole sign-off came to 156 CPU minutes for
its spec check alone (``/usr/bin/time``), which with the cells' own
configurations, the faults, the build and the tests would pass 180.

Drawn switches
--------------

Every finger that the kit's PCell draws is one device in Magic's extraction,
and each is a PSP instance that ngspice evaluates at every step, so the
converter's CPU follows its device count. One offset run at typical without
mismatch (``signoff sim signoff/baira.toml offset --corner typical --samples
0``, one run on an otherwise idle machine) took 53 s on the tree of commit
4080b65, in which the switches were single devices written with ng, and 63 s
with the switches drawn in fingers of up to 8 um, as they now are (413
devices in the converter's extraction). The switches' first drawing, in
fingers of 2 to 4 um, was never committed; the failure note on one device a
finger records its runs. In the clean-clone CI run of commit 5c2319e the
convert bench took 4.33, 4.08 and 4.59 s a cycle at typical, slow_cold and
fast_hot, and the whole run 158.3 CPU minutes.

Analog core
-----------

The core's flat extraction holds the same devices as its leaves' and about
the same number of capacitors (1688 against 1700 in the leaves' own
extractions), yet the converter costs 5 to 9% more a cycle on it. convert at
typical, run side by side with six other single-threaded runs on the 8-core
machine, took 385 s of CPU on the core's extraction and 367 s on the leaves'
(``make leaves-compare BENCH=convert CORNER=typical SAMPLES=0``, which runs
signoff/baira.toml and a copy without baira_analog in its lists), 5.1 and
4.8 s a cycle. One offset
run without mismatch on the core took 65, 65 and 71 s at typical, slow_cold
and fast_hot in the same conditions (``signoff sim signoff/analog.toml offset
--corner ...``). signoff/analog.toml adds its DRC, LVS
and extraction of the core and its leaves, the three offset runs and two
LVS faults. Four offset samples at typical, run side by side on the core and
on the leaves (``make leaves-compare BENCH=offset CORNER=typical
SAMPLES=4``), took 275 and 252 s together, 9% more on the core.

In the clean-clone CI run of commit 96aa821 the convert bench took 4.28, 4.01
and 4.26 s a cycle at typical, slow_cold and fast_hot, inside the plan's
4.8 s, and the whole run 173.6 CPU minutes, of which signoff/analog.toml took
about 6. The run of commit 190deb6 before it, with the same circuits, took
181.9 CPU minutes; its offset runs alone took 57.8 CPU minutes against 49.0,
which is the machine's speed, so the total lies within a few percent of the
plan's 180 and has no margin for more converter runs. The run of commit
2734c70, which changes documents only, took 177.8 CPU minutes with the same
figures.

The plan asked for a saving of about 25 CPU minutes on the converter runs
before the core was added. The truncation tolerance below is that saving:
it took the spec check from 156 to 119 CPU minutes. The offset runs' time
before the conversion was not cut. About 0.21 us of the 1.28 us run is the
logic's wake-up after PD release, which is the product's own behaviour, so
only the 40 ns before the release could go, about 3% of the run.

Truncation tolerance
--------------------

Any XSPICE device in a circuit makes ngspice cut the truncation-error
tolerance trtol from its default of 7 to 1, and the converter decks carry the
logic's d_cosim and bridges. ``set xtrtol=7`` before ``run`` gives them
ngspice's default back. It is set in the five decks that run the whole
converter in the sign-off (convert_typical, convert, offset, powerdown and the
agreement's transistor run). The model bench's parameter decks and the
comparator testbench hold no XSPICE device, so the setting does not reach
them, and the comparator, latch_delay and bias_wake testbenches keep their
own trtol of 1.

The setting was taken after a comparison of every judged figure at every
corner and sample. The whole spec check of signoff/baira.toml was run twice,
side by side with 4 cores each, on the same tree with the drawn comparator
and bias and the extracted array: once with the five decks as before and once
with ``set xtrtol=7``. The model bench and the agreement were run again in
both trees after the weights deck's operating point was mended (see the note
on the weights deck without an operating point). doc/truncation_tolerance.csv
holds all 92 judged figures of convert_typical, convert, offset (48 samples),
powerdown, the agreement, the comparator (16 samples), the logic and the
flow, each under both settings, written by doc/compare_runs.py. ``make
xtrtol-comparison`` makes it again from two fresh runs.

Of the 92 figures 87 are the same to the digit. One converted word moved:

============================  ==============  ==============  ===================================
Run                           trtol 1         xtrtol 7        Reason
============================  ==============  ==============  ===================================
offset, fast_hot, sample 12   word 247,       word 248,       the sample's offset of about
                              -1.758 mV       -1.563 mV       -1.66 mV puts the mid-fine input
                                                              8.5 LSB low, on the transition
                                                              between words 247 and 248, so the
                                                              last decision is taken on a
                                                              residue of a small part of an LSB
============================  ==============  ==============  ===================================

The other four that differ are analog values: the power of convert_typical,
50.090 against 50.063 uW, the power-down current, 0.15803 against
0.15813 uA, and the first conversion's end at typical and fast_hot, 10 ps
later. Every word of convert_typical, convert and the agreement's thirteen
conversions at the three corners is the same. The model bench is not in the
CSV: its decks carry no XSPICE device, its values.csv came out identical in
both trees, and in both its second pass lost slow_cold sample 5 to the
operating point that the nodeset later mended, so its figures under the new
decks come from the CI run alone. The offset
figure resolves one LSB (0.195 mV), so a sample that sits on a transition
can read either neighbour under any tolerance. The moved sample is 6.2 mV
inside the 8 mV limit either way.

================  ====================  ====================
Bench             trtol 1, CPU min      xtrtol 7, CPU min
================  ====================  ====================
offset, 48        64.4 (59 to 101 s)    39.8 (36 to 74 s)
convert, 3        21.0 (413 to 429 s)   14.4 (275 to 297 s)
convert_typical   8.9 (533 s)           6.2 (370 s)
powerdown         0.6                   0.4
agreement, 3      40.2 (796 to 813 s)   28.6 (559 to 588 s)
comparator, 16    6.4                   7.8
model, 27         29.6                  33.1
flow              2.3                   2.6
================  ====================  ====================

With xtrtol the converter costs 3.6 to 3.9 s of CPU a clock cycle in convert
and 3.7 s in convert_typical, inside the plan's 4.8 s. Three convert runs
alone on the machine, a core each and no other load, took 216, 212 and 224 s
at typical, slow_cold and fast_hot, 2.85, 2.79 and 2.95 s a cycle. In the
comparison the spec check took 119 CPU minutes against 156. The model bench's figures in this table
are from the first pass, in which three of its slow_cold runs stopped early
on the operating point, and the two agreement passes ran beside other work,
so these two rows compare less well than the converter's.
