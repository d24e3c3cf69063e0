Param measures failed at the end of a batch run
===============================================

After a control block was added to benches/dac_settling.sp to measure the
range step from the reference phase, ``make design DECK=dac_settling
CORNER=slow_cold`` printed none for every ``.meas ... param=`` figure of the
deck (sample_error_lsb, sample_tau_ns, attenuation and the settling figures),
while the find and when measures still printed. A first try also lost the
overlap measures, which read nodes that the deck's ``.save`` line no longer
kept.

Cause
-----

In batch mode ngspice evaluates the deck's ``.meas`` lines after the control
block's ``run`` and again when the control block ends. The second pass fails
every param measure ("insertnumber: fails") and prints it as failed, and the
sign-off takes the last value printed under each name. Once the run starts
from a control block, the measures read only the saved vectors, and the
``.save`` line kept only those that the old measures named.

Fix
---

The control block ends with ``quit``, so the deck's measures run once, and
the ``.save`` line is gone, so every measure finds its nodes. The next run
printed every figure, with sample_tau_ns 11.66 ns and range_from_reference_ns
9.9 ns at slow_cold.
