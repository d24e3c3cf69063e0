Weights deck stopped on the output latch's operating point
==========================================================

In the clean-clone CI run of commit 190deb6, the first on the drawn core, the
model bench lost typical samples 5 and 6: the weights deck's log read
``Dynamic gmin stepping failed`` and ``True gmin stepping failed``, then
``Source stepping completed``, and the parameter runner refused the run on
the first two lines. The other 25 runs converged by gmin stepping.

Cause
-----

The latch's output stage is a pair of cross-coupled NOR gates that holds DEC
through reset. The weights deck keeps LEN low, so set and reset are both low
and the pair has three DC solutions. Printing every node of the operating
point showed that gmin stepping lands on the middle one in a healthy run
(sample 4: DEC 0.647 V, DECB 0.652 V), and in samples 5 and 6 it stalls near
it; source stepping then finds DEC low and DECB high. The core's extraction
moved every mismatch draw, because it lists the devices in another order, so
these two samples are new circuits rather than a change of the old ones.

Attempts, each on the operating point alone of all 27 runs of that CI run:
a nodeset of DEC, of DEC and DECB (either state or the middle one), or of the
top plates, BN and VREFH mended some samples and broke others at slow_cold;
source stepping alone (``gminsteps=0``) failed at every slow_cold run;
``rshunt=1e12`` and ``gmin=1e-11`` left slow_cold sample 5 failing.

Fix
---

The runner takes an operating point that source stepping completes after
gmin stepping failed, because that is a converged DC solution; the weights
deck reads only the top plates, on which the latch's state does not bear.
Any other failure, a failed source stepping or a transient operating point
still stops the run, and tests/test_model_parameters.py covers the three
cases. The runner's check passes the logs of both samples.
