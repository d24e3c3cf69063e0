Core schematic not read for LVS
===============================

The first LVS of the assembled core (``signoff run`` on a copy of
signoff/analog.toml with ``--only drc,lvs``) stopped on the schematic with
"there is no file $ROOT/spice/baira_comparator.spice". With the include
changed, the next run failed on "the schematic holds ideal elements, which
can't be drawn: XCOMP/CWIREP, XCOMP/CWIREN". DRC passed in both runs.

Cause
-----

spice/baira_analog.spice pulled in the comparator with a $ROOT path, which
the decks expand but the sign-off's LVS reads as it is. The comparator still
carried two plain capacitors for the estimated preamplifier-to-latch wires,
which no layout can match.

Fix
---

The core includes the comparator by a path relative to its own file, which
ngspice and the LVS both read, and the model's deck writer now expands a
relative include from the including file's folder. The two estimated wires
left the comparator, because the core's extraction now carries the drawn
ones. The next LVS matched every device and net of the core.
