Weight steps read before they settled
=====================================

With 30 ns between the edges of the weights testbench and a 2 ns time step,
the residual of BP7 against the smaller groups read -0.070 unit at slow_cold
and that of BP8 -0.052 unit at fast_hot (model_weights, design runs on the
extracted array). A run with 60 ns between edges, a 0.2 ns step and
reltol = 1e-5 read -0.018 and -0.012 unit. At typical the two agreed within
0.002 unit.

Cause
-----

After the swap of BP8 the top-plate difference still moved by 21 uV between
30 and 40 ns at slow_cold, about 0.015 unit, and by 37 uV between 30 and
59.5 ns at fast_hot. The rising group leads the falling ones, so the top
plates first swing by up to 0.1 V (0.096 V 5 ns after the swap at slow_cold),
and a slow tail follows whose source was not traced.

Fix
---

The edges are 40 ns apart. Every residual is then within 0.005 unit of the
60 ns run at all three corners, and the testbench takes about 14 s of CPU.
