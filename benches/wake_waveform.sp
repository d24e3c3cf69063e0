BAIRA power-down and wake-up waveform
.include $ROOT/spice/baira_adc.spice
.include $ROOT/benches/sources.spice

* supplies and references
VDDA vdda 0 {vdd}
* the digital supply ramps over the first nanosecond, so the input receivers
* never pass a glitch from the uic start to the logic
VDDD vddd 0 pwl(0 0 1n {vddd})
VRH vrh_src 0 1.0
VRF vrf_src 0 0.3
VRL vrl_src 0 0.2
VCM vcm_src 0 0.7
VINN vinn_src 0 0.2

* automatic range
VMODE1 mode1_src 0 0
VMODE0 mode0_src 0 0

* power-down from 20 ns, released at 500 ns, two conversions after release
VPD pd_src 0 pwl(0 0 20n 0 21n {vddd} 500n {vddd} 501n 0)
VSIG signal 0 0.250098

XBENCH signal vinn_src pd_src mode1_src mode0_src vrh_src vrf_src vrl_src vcm_src
+ data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 range valid
+ vdda vddd 0 bench_converter pin0={vdd}

.tran 1n 2.8u uic
.control
save i(vdda) v(pd_src) v(valid) v(xbench.xadc.xanalog.nbias) v(xbench.xadc.xanalog.topp)
+ v(xbench.xadc.xanalog.topn) v(vddd)
run
meas tran sleep_current avg i(vdda) from=300n to=500n
let sleep_ua = -sleep_current * 1e6
meas tran supply_d find v(vddd) at=10n
let half = supply_d / 2
meas tran release when v(pd_src)=$&half fall=1
meas tran first_valid when v(valid)=$&half rise=1
let first_done_us = (first_valid - release) * 1e6
print sleep_ua first_done_us
let time_us = time * 1e6
let vdda_ua = -i(vdda) * 1e6
let nbias = v(xbench.xadc.xanalog.nbias)
let topp = v(xbench.xadc.xanalog.topp)
let topn = v(xbench.xadc.xanalog.topn)
let pd = v(pd_src)
let valid = v(valid)
set wr_singlescale
set wr_vecnames
linearize time_us vdda_ua pd valid nbias topp topn
wrdata wake.txt time_us vdda_ua pd valid nbias topp topn
.endc
.end
