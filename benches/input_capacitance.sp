BAIRA capacitance that VINP samples
.include $ROOT/spice/baira_adc.spice
.include $ROOT/benches/sources.spice

* supplies and references
VDDA vdda 0 {vdd}
VDDD vddd 0 pwl(0 0 1n {vddd})
VRH vrh_src 0 1.0
VRF vrf_src 0 0.3
VRL vrl_src 0 0.2
VCM vcm_src 0 0.7
VINN vinn_src 0 0.2

* automatic range
VMODE1 mode1_src 0 0
VMODE0 mode0_src 0 0

* released at 40 ns, so the first sampling phase runs from about 250 ns to 417 ns;
* a 10 mV step at 300 ns has settled long before the top plates open at 375 ns
VPD pd_src 0 pwl(0 0 20n 0 21n {vddd} 40n {vddd} 41n 0)
VSIG signal 0 pwl(0 0.250098 300n 0.250098 301n 0.260098)

XBENCH signal vinn_src pd_src mode1_src mode0_src vrh_src vrf_src vrl_src vcm_src
+ data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0 range valid
+ vdda vddd 0 bench_converter pin0={vdd}

.tran 1n 420n uic
.control
save i(vsig) v(xbench.xadc.smp) v(xbench.xadc.top) v(vddd)
run
meas tran supply_d find v(vddd) at=10n
let half = supply_d/2
* td steps over the output buffers' glitches at the uic start
meas tran sampling_start when v(xbench.xadc.smp)=$&half rise=1 td=100n
meas tran top_open when v(xbench.xadc.top)=$&half fall=1 td=100n
meas tran charge integ i(vsig) from=295n to=365n
let sampling_start_ns = sampling_start*1e9

* the window must lie inside the sampling phase, with the plates settled before it
if sampling_start < 275n and top_open > 365n
  let input_capacitance_pf = -charge/10m*1e12
  echo "input_capacitance_pf = $&input_capacitance_pf"
else
  echo "the charge window is outside the sampling phase"
end
echo "sampling_start_ns = $&sampling_start_ns"
.endc
.end
