BAIRA sampling pedestal over the ten decisions of a conversion
.include $ROOT/spice/baira_analog.spice
.include $ROOT/benches/sources.spice

* the controls as the weights testbench has them, every bottom plate at 0.2 V;
* clocked=1 runs the latch from the fall of SMP, as in a conversion
.param e=1n t=83.333n ttop=10n clocked=0
.csparam ttop={ttop} t={t}

VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VINPS vinps 0 0.2
RINP vinps vinp 1k
VINNS vinns 0 0.2
RINN vinns vinn 1k
VRHS vrhs 0 1.0
RRH vrhs vrh 100
VRFS vrfs 0 0.3
RRF vrfs vrf 100
VRLS vrls 0 0.2
RRL vrls vrl 100
XIB vdda ibias 0 bench_ibias
VCMS vcms 0 0.7
RCM vcms vcm 100

VTOPS tops 0 pwl(0 {vddd} {ttop} {vddd} {ttop+80p} 0)
RTOP tops top_tx 50
XTOP top top_tx vddd 0 sg13g2_buf_4
VSMPS smps 0 pwl(0 {vddd} {ttop+t/2} {vddd} {ttop+t/2+80p} 0)
RSMP smps smp_tx 50
XSMP smp smp_tx vddd 0 sg13g2_buf_1
VCOARSES coarses 0 0
RCOARSE coarses coarse 50
VCLKS clks 0 pulse({vddd} {vddd*(1-clocked)} {ttop-0.8n} {e} {e} {t/2-e} {t})
RCLK clks clk 50
VLENS lens 0 pwl(0 0 {ttop+t/2} 0 {ttop+t/2+80p} {vddd*clocked})
RLEN lens len 50
VPDAS pdas 0 0
RPDA pdas pda 50
VHI h0 0 0
RHI0 h0 hi0 50
RHI1 h0 hi1 50
RHI2 h0 hi2 50
RHI3 h0 hi3 50
RHI4 h0 hi4 50
RHI5 h0 hi5 50
RHI6 h0 hi6 50
RHI7 h0 hi7 50
RHI8 h0 hi8 50
RHI9 h0 hi9 50

XANA vinp vinn vrh vrf vrl vcm ibias clk smp top hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0
+ coarse len pda dec vdda 0 baira_analog
CDEC dec 0 10f

.control
save v(xana.topp) v(xana.topn) v(top) v(smp)
let stop = const.ttop + 10.2 * const.t
tran 0.5n $&stop
let difference = v(xana.topp) - v(xana.topn)
let common = 0.5*(v(xana.topp) + v(xana.topn))
let at = const.ttop - 0.5e-9
meas tran sampled find difference at=$&at
meas tran sampled_cm find common at=$&at
let at = const.ttop + 0.5*const.t - 0.5e-9
meas tran before_smp find difference at=$&at
let at = const.ttop + const.t - 1.0e-9
meas tran range_d find difference at=$&at
let at = const.ttop + 10 * const.t - 1.0e-9
meas tran last_d find difference at=$&at
let before_smp_uv = (before_smp - sampled) * 1e6
let pedestal_range_uv = (range_d - sampled) * 1e6
let pedestal_last_uv = (last_d - sampled) * 1e6
let drift_uv = pedestal_last_uv - pedestal_range_uv
print before_smp_uv pedestal_range_uv pedestal_last_uv drift_uv
.endc
.end
