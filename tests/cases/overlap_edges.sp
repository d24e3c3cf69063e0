break-before-make measure on gate edges of known overlap
.include {include}

* tg a turns off at 10 ns, tg b turns on at 10 ns + {b_on}, and the nmos c
* turns on at 20 ns + {c_on} while b turns off at 20 ns; every edge is 1 ns
VDD vdd 0 1.2
VA a 0 pwl(0 1.2 10n 1.2 11n 0)
VAB ab 0 pwl(0 0 10n 0 11n 1.2)
VB b 0 pwl(0 0 {b_on_time} 0 {b_on_end} 1.2 20n 1.2 21n 0)
VBB bb 0 pwl(0 1.2 {b_on_time} 1.2 {b_on_end} 0 20n 0 21n 1.2)
VC c 0 pwl(0 0 {c_on_time} 0 {c_on_end} 1.2)
RA a 0 1k
RAB ab 0 1k
RB b 0 1k
RBB bb 0 1k
RC c 0 1k
RDD vdd 0 1k

.tran 0.01n 30n
.meas tran overlap_v max par('worst_pair(tg_drive(v(a), v(ab), v(vdd)), tg_drive(v(b), v(bb), v(vdd)), v({probe}))') from=1n to=29n
.meas tran tg_overlap_v max par('min(tg_drive(v(a), v(ab), v(vdd)), tg_drive(v(b), v(bb), v(vdd)))') from=1n to=29n
.end
