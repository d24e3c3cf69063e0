One-sided weight steps read low
===============================

The weights testbench (model_weights, signoff/baira.toml, extracted array)
raises every group below the one it measures in a single one-sided 0.8 V step
before each swap. Read as weights, those steps come out low per unit as they
grow. The 128 units of BP6 to BPD read 2.1% low at typical, 1.7% at slow_cold
and 2.7% at fast_hot against the dummy's lone step, and the 64 units of BP5
to BPD about 0.9% low. By the same trend a weight of BP8 taken from its own
one-sided step would read some 5 units low, and the model would turn that into
a DNL of about 5 LSB at the middle code of either range.

Cause
-----

A one-sided step of a large group moves TOPP far from VCM (to about 1.05 V for
BP8), where the preamplifier pair is fully steered and its gate capacitance,
Miller part included, and the top switches' junctions differ from their values
at balance. The converter decides near balance, where those loads hold the
charge they held at sampling, so its codes follow the array's own ratios and
not the large-signal step.

Fix
---

Each weight is measured as a swap. Group k goes to VREFH while every smaller
group and the dummy go to VRL, so the top plates move only by the difference
of the two, and w_k is the sum of the smaller weights plus that difference.
The dummy alone is stepped on its own, by 1.4 mV on the top plates. The swaps
give the groups of the extracted array to within 0.005 unit of the static
figures of the cdac_weights testbench.
