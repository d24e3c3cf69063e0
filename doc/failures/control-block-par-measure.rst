Expression measure in a control block
=====================================

The first cdac_weights run at typical failed every weight measure with
``no such vector as par(v(topp)-v(topn))`` (cdac_weights testbench,
signoff/cdac.toml, typical, extracted array).

Cause
-----

The measures run as ``meas`` commands inside the deck's control block, where
ngspice does not evaluate ``par()`` expressions as it does on ``.meas`` lines.

Fix
---

Each top plate is measured on its own before and after the step, and the
control block takes the differences with ``let``.
