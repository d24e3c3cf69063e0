baira bias settling after power-down release

.include $ROOT/benches/sources.spice

.param release=300n

* supplies and the bench's ibias feed, its pin starting where power-down leaves it
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XIB vdda ibias 0 bench_ibias pin0={vdd}
XBIAS ibias pda nbias vdda 0 baira_bias

* power-down from a kit buffer, held long enough to reset the pin, then released
VPD pdsrc 0 PWL(0 {vddd} {release} {vddd} {release+1n} 0)
RPD pdsrc pdin 50
XPDBUF pda pdin vddd 0 sg13g2_buf_1

* the preamplifier's six tail devices and the wire to them
* their drains sit at 0.45 V, inside the tail voltage of 0.415 to 0.551 V over the corners
VTAIL tail 0 0.45
VMETER tail drains 0
XTAIL1 drains nbias 0 0 sg13_lv_nmos w=1u l=2u
XTAIL2 drains nbias 0 0 sg13_lv_nmos w=1u l=2u
XTAIL3 drains nbias 0 0 sg13_lv_nmos w=1u l=2u
XTAIL4 drains nbias 0 0 sg13_lv_nmos w=1u l=2u
XTAIL5 drains nbias 0 0 sg13_lv_nmos w=1u l=2u
XTAIL6 drains nbias 0 0 sg13_lv_nmos w=1u l=2u
CWIRE nbias 0 5f

.control
save i(vmeter)
tran 0.5n 1.1u uic

* settled on the summed tail current, against its mean over the last 100 ns
let release = 300e-9
meas tran tail_final avg i(vmeter) from=1.0u to=1.1u
let limit = 0.02 * tail_final
let deviation = abs(i(vmeter) - tail_final)
meas tran settled when deviation=$&limit cross=last
let settle_ns = (settled - release) * 1e9
let tail_ua = tail_final * 1e6
print settle_ns tail_ua
.endc

.end
