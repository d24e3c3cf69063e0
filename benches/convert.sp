BAIRA six DC inputs from power-down release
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

* power-down raised at 20 ns, which clears the logic, and released at 40 ns
VPD pd_src 0 pwl(0 0 20n 0 21n {vddd} 40n {vddd} 41n 0)

* inputs at code centres, the first sampled right after the release, each
* stepped in a 10 ns ramp during the bits of the conversion before it
VSIG signal 0 pwl(
+ 0 0.250098 875n 0.250098
+ 885n 0.219629 1875n 0.219629
+ 1885n 0.296000 2875n 0.296000
+ 2885n 0.304000 3875n 0.304000
+ 3885n 0.283496 4875n 0.283496
+ 4885n 0.961700)

XBENCH signal vinn_src pd_src mode1_src mode0_src vrh_src vrf_src vrl_src vcm_src
+ data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 range valid
+ vdda vddd 0 bench_converter pin0={vdd}

* the run starts from a power-up in power-down, because the operating point
* of floating top plates is singular at slow_cold; the ibias pin starts at vdda,
* where power-down leaves it
.tran 1n 6.3u uic
.control
save v(valid) v(range) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6)
+ v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(pd_src) v(vddd) v(signal) v(vinn_src)
* the xspice devices make ngspice cut trtol from its default of 7 to 1, which
* costs about 1.5 times the cpu. every judged figure under both settings is compared
* in the run time page, section Truncation tolerance
set xtrtol=7
run
let conversions = 6
source $ROOT/benches/read_codes.ctl
echo "first_done_us = $&first_done"
.endc
.end
