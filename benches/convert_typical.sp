BAIRA eight DC inputs at typical, codes and power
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

* inputs at code centres, each stepped in a 10 ns ramp during the bits of the
* conversion before it
VSIG signal 0 pwl(
+ 0 0.250098 875n 0.250098
+ 885n 0.219629 1875n 0.219629
+ 1885n 0.296000 2875n 0.296000
+ 2885n 0.304000 3875n 0.304000
+ 3885n 0.283496 4875n 0.283496
+ 4885n 0.600800 5875n 0.600800
+ 5885n 0.291406 6875n 0.291406
+ 6885n 0.961700)

XBENCH signal vinn_src pd_src mode1_src mode0_src vrh_src vrf_src vrl_src vcm_src
+ data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 range valid
+ vdda vddd 0 bench_converter pin0={vdd}

* the run starts from a power-up in power-down, because the operating point
* of floating top plates is singular at slow_cold; the ibias pin starts at vdda,
* where power-down leaves it
.tran 1n 8.3u uic
.control
save v(valid) v(range) v(data11) v(data10) v(data9) v(data8) v(data7) v(data6)
+ v(data5) v(data4) v(data3) v(data2) v(data1) v(data0) v(pd_src) v(vdda) v(vddd) v(signal) v(vinn_src)
+ i(vdda) i(vddd) i(vrh) i(vrf) i(vrl) i(vcm)
* the xspice devices make ngspice cut trtol from its default of 7 to 1, which
* costs about 1.5 times the cpu. every judged figure under both settings is compared
* in the run time page, section Truncation tolerance
set xtrtol=7
run
let conversions = 8
source $ROOT/benches/read_codes.ctl

* power over six whole conversions after the wake-up
meas tran t_from when v(valid)=$&half rise=2
meas tran t_to when v(valid)=$&half rise=8
meas tran i_vdda avg i(vdda) from=$&t_from to=$&t_to
meas tran i_vrh avg i(vrh) from=$&t_from to=$&t_to
meas tran i_vrf avg i(vrf) from=$&t_from to=$&t_to
meas tran i_vrl avg i(vrl) from=$&t_from to=$&t_to
meas tran i_vcm avg i(vcm) from=$&t_from to=$&t_to
meas tran supply_a find v(vdda) at=10n
let power = -(supply_a*i_vdda + 1.0*i_vrh + 0.3*i_vrf + 0.2*i_vrl + 0.7*i_vcm)*1e6
echo "power_uw = $&power"

* each supply, for the datasheet; the bias pin's current is part of vdda's
meas tran i_vddd avg i(vddd) from=$&t_from to=$&t_to
let vdda_power = -supply_a*i_vdda*1e6
let vddd_power = -supply_d*i_vddd*1e6
let vrh_power = -1.0*i_vrh*1e6
let vrf_power = -0.3*i_vrf*1e6
let vrl_power = -0.2*i_vrl*1e6
let vcm_power = -0.7*i_vcm*1e6
echo "vdda_uw = $&vdda_power"
echo "vddd_uw = $&vddd_power"
echo "vrh_uw = $&vrh_power"
echo "vrf_uw = $&vrf_power"
echo "vrl_uw = $&vrl_power"
echo "vcm_uw = $&vcm_power"

* charge that vrf delivers in the range cycle and over a whole conversion, for
* the fine 19.629 mV and the coarse 761.7 mV inputs; the range cycle is the
* third of the twelve cycles that end at valid
let k = 2
while k <= 8
  meas tran valid_end when v(valid)=$&half rise=$&k
  let range_from = valid_end - 10*period - 2n
  let range_to = valid_end - 9*period - 2n
  let conversion_from = valid_end - 12*period - 2n
  let conversion_to = valid_end - 2n
  meas tran q_range integ i(vrf) from=$&range_from to=$&range_to
  meas tran q_conversion integ i(vrf) from=$&conversion_from to=$&conversion_to
  let range_pc = -q_range*1e12
  let conversion_pc = -q_conversion*1e12
  if k = 2
    echo "vrf_range_low_pc = $&range_pc"
    echo "vrf_conversion_low_pc = $&conversion_pc"
  else
    echo "vrf_range_high_pc = $&range_pc"
    echo "vrf_conversion_high_pc = $&conversion_pc"
  end
  let k = k + 6
end
.endc
.end
