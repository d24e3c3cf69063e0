Derate read below 5 %
=====================

The derate that flow/run.py measures from the arrival at one output, with and
without it, read 4.995 % at the slow corner, under the 5 % of the
logic_derate row, although the timing script applies exactly 5 % early and
late.

Cause
-----

The arrival times were read from a report printed with four digits, so each
carried up to 0.05 ps of rounding, about 0.01 % of a hold path shorter than a
nanosecond.

Fix
---

The report is read with six digits, which gives 5.0000 % at both corners, and
the figure is printed to a tenth of a percent.
