BAIRA array and switches: sampling, range-cycle swing and MSB settling

.param T=83.333n e=0.5n

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* bench sources and their impedances
* vinp is 1.0 V for the first conversion and steps to the worst level of the
* sampling gate (0.575 V, sample_tg_unit row) during the coarse msb trial
VINPS vinps 0 PWL(0 1.0 {4*T+50n} 1.0 {4*T+60n} 0.575)
RINP vinps vinp 1k
VINNS vinns 0 0.2
RINN vinns vinn 1k
VRHS vrhs 0 1.0
RRH vrhs vrh 100
VRFS vrfs 0 0.3
RRF vrfs vrf 100
VRLS vrls 0 0.2
RRL vrls vrl 100
VCMS vcms 0 0.7
RCM vcms vcm 100

* controls
* cycle 0 puts every plate on vrl, cycles 1 and 2 sample 1.0 V, cycle 3 is the range
* cycle and cycle 4 the coarse msb trial; cycles 5 and 6 sample 0.575 V with the msb
* coming from vrh, cycle 7 puts every plate on vrl and cycle 8 is the fine msb trial
VSMP smp_in 0 PWL(0 0 {T-e} 0 {T+e} {vddd} {3*T-e} {vddd} {3*T+e} 0
+ {5*T-e} 0 {5*T+e} {vddd} {7*T-e} {vddd} {7*T+e} 0)
VTOP top_in 0 PWL(0 {vddd} {2.5*T-e} {vddd} {2.5*T+e} 0 {5*T-e} 0 {5*T+e} {vddd}
+ {6.5*T-e} {vddd} {6.5*T+e} 0)
VHIM him_in 0 PWL(0 0 {3*T-e} 0 {3*T+e} {vddd} {7*T-e} {vddd} {7*T+e} 0
+ {8*T-e} 0 {8*T+e} {vddd})
VHIR hir_in 0 PWL(0 0 {3*T-e} 0 {3*T+e} {vddd} {4*T-e} {vddd} {4*T+e} 0)
VCOA coarse_in 0 PWL(0 0 {4*T-e} 0 {4*T+e} {vddd} {5*T-e} {vddd} {5*T+e} 0)

XBSMP smp smp_in vddd 0 sg13g2_buf_1
XBTOP top top_in vddd 0 sg13g2_buf_1
XBCOA coarse coarse_in vddd 0 sg13g2_buf_1
XBHI8 hi8 him_in vddd 0 sg13g2_buf_1
XBHI7 hi7 hir_in vddd 0 sg13g2_buf_1
XBHI6 hi6 hir_in vddd 0 sg13g2_buf_1
XBHI5 hi5 hir_in vddd 0 sg13g2_buf_1
XBHI4 hi4 hir_in vddd 0 sg13g2_buf_1
XBHI3 hi3 hir_in vddd 0 sg13g2_buf_1
XBHI2 hi2 hir_in vddd 0 sg13g2_buf_1
XBHI1 hi1 hir_in vddd 0 sg13g2_buf_1
XBHI0 hi0 hir_in vddd 0 sg13g2_buf_1
XBHID hid hir_in vddd 0 sg13g2_buf_1

* array
XDAC topp topn bp8 bp7 bp6 bp5 bp4 bp3 bp2 bp1 bp0 bpd bn 0 baira_cdac

* shared phases
XPH smp sin sinb ref refb vdda 0 baira_nonoverlap

* bottom-plate switches, one drawn cell a group size of sizing/tables/bitswitch_groups.csv
XS8 bp8 vinp vrefh vrl sin sinb refb hi8 vdda 0 baira_bitswitch_u256
XS7 bp7 vinp vrefh vrl sin sinb refb hi7 vdda 0 baira_bitswitch_u128
XS6 bp6 vinp vrefh vrl sin sinb refb hi6 vdda 0 baira_bitswitch_u64
XS5 bp5 vinp vrefh vrl sin sinb refb hi5 vdda 0 baira_bitswitch_u32
XS4 bp4 vinp vrefh vrl sin sinb refb hi4 vdda 0 baira_bitswitch_u16
XS3 bp3 vinp vrefh vrl sin sinb refb hi3 vdda 0 baira_bitswitch_u8
XS2 bp2 vinp vrefh vrl sin sinb refb hi2 vdda 0 baira_bitswitch_u4
XS1 bp1 vinp vrefh vrl sin sinb refb hi1 vdda 0 baira_bitswitch_u2
XS0 bp0 vinp vrefh vrl sin sinb refb hi0 vdda 0 baira_bitswitch_u1
XSD bpd vinp vrefh vrl sin sinb refb hid vdda 0 baira_bitswitch_u1

XSMP topp topn vcm vinn vrl bn top sin sinb ref vdda 0 baira_sampler
XREF vrefh vrh vrf coarse vdda 0 baira_refsel

* comparator gate load
CGP topp 0 250f
CGN topn 0 250f

.tran 0.1n {9*T} 0 0.2n

* sampling error of the plate difference against the source difference, just before
* the top plates open; 1.0 V from vrl, then 0.575 V from vrh on the msb
.meas tran sample_high_uv find par('1e6*(v(bp8)-v(topp)-v(vinps)+v(vcms))') at={2.5*T-e}
.meas tran sample_high_lsb0_uv find par('1e6*(v(bp0)-v(topp)-v(vinps)+v(vcms))') at={2.5*T-e}
.meas tran sample_worst_uv find par('1e6*(v(bp8)-v(topp)-v(vinps)+v(vcms))') at={6.5*T-e}
.meas tran sample_worst_lsb0_uv find par('1e6*(v(bp0)-v(topp)-v(vinps)+v(vcms))') at={6.5*T-e}
.meas tran sample_error_lsb param='max(max(abs(sample_high_uv),abs(sample_high_lsb0_uv)),max(abs(sample_worst_uv),abs(sample_worst_lsb0_uv)))/195.3'

* time constant from two points early in the worst sampling, when the error is
* still millivolts and well above the solver's tolerance
.meas tran sample_30ns_mv find par('1e3*(v(bp8)-v(topp)-v(vinps)+v(vcms))') at={5*T+30n}
.meas tran sample_50ns_mv find par('1e3*(v(bp8)-v(topp)-v(vinps)+v(vcms))') at={5*T+50n}
.meas tran sample_tau_ns param='20/ln(abs(sample_30ns_mv/sample_50ns_mv))'

* range-cycle swing, full-scale input
.meas tran topp_range_v find v(topp) at={4*T-e}
.meas tran topp_range_min_v min v(topp) from={3*T} to={4*T}
.meas tran topp_max_v max v(topp) from={3*T} to={5*T}

* msb settling 35 ns after the rising edge, against the end of the cycle
.meas tran coarse_end_v find par('v(topp)-v(topn)') at={5*T-e}
.meas tran coarse_35_v find par('v(topp)-v(topn)') at={4*T+35n}
.meas tran fine_start_v find par('v(topp)-v(topn)') at={8*T-e}
.meas tran fine_end_v find par('v(topp)-v(topn)') at={9*T-e}
.meas tran fine_35_v find par('v(topp)-v(topn)') at={8*T+35n}
.meas tran fine_step_mv param='1e3*(fine_end_v-fine_start_v)'
.meas tran attenuation param='(fine_end_v-fine_start_v)/0.05'
.meas tran settle_fine_uv param='1e6*(fine_35_v-fine_end_v)'
.meas tran settle_fine_lsb param='abs(fine_35_v-fine_end_v)/((fine_end_v-fine_start_v)/256)'
.meas tran settle_coarse_uv param='1e6*(coarse_35_v-coarse_end_v)'
.meas tran range_35_v find par('v(topp)-v(topn)') at={3*T+35n}
.meas tran range_end_v find par('v(topp)-v(topn)') at={4*T-e}
.meas tran settle_range_lsb param='abs(range_35_v-range_end_v)/((fine_end_v-fine_start_v)/256)'
.meas tran settle_coarse_lsb param='abs(coarse_35_v-coarse_end_v)/(8*(fine_end_v-fine_start_v)/256)'

* break-before-make, no two switches of one bottom plate on at once
.include $ROOT/benches/overlap.inc
.meas tran overlap8_v max par('worst_pair(tg_drive(v(sin), v(sinb), v(vdda)), tg_drive(v(xs8.ghi), v(xs8.phi), v(vdda)), v(xs8.glo))') from=1n to={9*T}
.meas tran overlap0_v max par('worst_pair(tg_drive(v(sin), v(sinb), v(vdda)), tg_drive(v(xs0.ghi), v(xs0.phi), v(vdda)), v(xs0.glo))') from=1n to={9*T}
.meas tran overlapn_v max par('min(tg_drive(v(sin), v(sinb), v(vdda)), v(ref))') from=1n to={9*T}

* range step from the reference phase: REF rising to the top-plate difference within
* 1/4 fine lsb of its value at the end of the range cycle, the settling that the
* non-overlap cell's delay budget leaves room for
.csparam T={T} e={e}
.control
run
let difference = v(topp) - v(topn)
let at = 9 * const.T - const.e
meas tran fine_top find difference at=$&at
let at = 8 * const.T - const.e
meas tran fine_bottom find difference at=$&at
let at = 4 * const.T - const.e
meas tran range_final find difference at=$&at
let limit = abs(fine_top - fine_bottom) / 256 / 4
let deviation = abs(difference - range_final)
let start = 3 * const.T - const.e
meas tran range_settled when deviation=$&limit cross=last from=$&start to=$&at
let half = 0.5 * v(vdda)[0]
let start = 2.5 * const.T
meas tran reference_phase when v(ref)=$&half rise=1 from=$&start
meas tran smp_fall when v(smp)=$&half fall=1 from=$&start
let range_from_reference_ns = (range_settled - reference_phase) * 1e9
let reference_from_smp_ns = (reference_phase - smp_fall) * 1e9
print range_from_reference_ns reference_from_smp_ns
* a batch run measures the deck's .meas lines again at its end, where every param
* measure fails, unless the control block quits
quit
.endc
.end
