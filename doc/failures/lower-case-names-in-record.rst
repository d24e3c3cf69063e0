Group names in lower case in the weight record
==============================================

The second cdac_weights run at typical stopped in its script with
``unknown or repeated group BPd`` (cdac_weights testbench, signoff/cdac.toml,
typical, extracted array).

Cause
-----

ngspice turns the words of a control-block loop into lower case, so the
testbench wrote BPd and topp where the script expected BPD and TOPP.

Fix
---

benches/cdac_weights.py reads group, plate and port names in either case.
