Model too slow for the code-density run
=======================================

The first cut of the model took 33 s of CPU under Icarus for one sine of
100,000 conversions (run_model.py on tests/cases/model_params_nominal.txt,
fine sine, noise on), against about 25 s for the whole model part of a
model-bench run, which holds two such sines.

Cause
-----

Each decision summed w_k (V(BPk) - VINP) over the ten groups in a loop that
called an automatic function for every bottom plate. With ten decisions a
conversion that loop cost about three times the SAR logic and the testbench
together. The four math calls of each Box-Muller pair were the next largest
share.

Fix
---

The model builds a table of the sum of w_k V(BPk) for every setting of
COARSE and HI[9:0] when it reads its parameters, and takes the input's share,
the BN step and the kT/C draw once at sampling. A decision is one look-up and
one comparator draw. ``make model-check`` now takes 21.1 s of user CPU for
compilation, both sines and the code-density script.
