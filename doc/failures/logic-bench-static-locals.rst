Logic bench compared every word against 0 mV
============================================

The first run of the logic bench reported every word as wrong, each against
an input of 0.000 mV and an ideal word of 0, and the first VALID after each
release 0 ns after it.

Cause
-----

The checking block declared its locals with an initial value (the popped
input and the ideal word). In a static always block Icarus sets such a value
once, at time zero, and never again, and it only warns about it.

Fix
---

The locals are module variables, assigned where they are used. The release
delay is also taken at the rising edge of VALID, not at the mid-cycle sample
that reads the pins.
