False operating point with stacked off devices
==============================================

To cut the power-down leakage, every nmos that is off across a high node in
power-down was made a series pair. The leakage deck then read 75 nA at
fast_hot, but dac_settling at slow_cold stopped with ``Transient op failed,
timestep too small`` after gmin and source stepping had both failed.

Cause
-----

A plain operating point of baira_sampler alone, at slow_cold, came back as
converged with a NOR output at 1.25 V on a 1.08 V supply and 20 uA flowing into
VDDA, so the node currents did not sum to zero. At 0 C the middle node of an
off pair carries femtoamperes, far below the current tolerance, and the
solver stopped on a wrong point. The same cell without the pairs converges at
every corner.

Fix
---

The pairs were removed. The leakage is kept down instead by small turn-on
devices in the drivers and by driver widths that follow the group, and the
three cells leak 111 nA at fast_hot.
