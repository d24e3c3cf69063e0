Routed slack printed as zero
============================

The first run of flow/run.py printed a setup and a hold slack of 0.000 ns at
both corners, and the slack rows would have passed on it.

Cause
-----

sta::worst_slack_cmd returns the slack in seconds (6.29e-9), and the script
printed it in nanoseconds with three decimals.

Fix
---

The timing script converts every slack with sta::time_sta_ui before it prints
it. The figure reader of flow/run.py rejects a figure that is missing, printed
twice, or not a finite number, and its tests cover each case.
