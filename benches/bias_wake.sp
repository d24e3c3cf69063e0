baira bias wake-up after power-down release and power-down current

.include $ROOT/benches/sources.spice

* a tight truncation-error bound, because the default one sporadically
* stalls with a timestep too small a few hundred ps into a clock edge
.option trtol=1

.param period=83.333n
.param release=1u

* supplies and bias, the preamp on its own meter
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VPRE vdda vpre 0
XIB vdda ibias 0 bench_ibias
XBIAS ibias pda nbias vdda 0 baira_bias

* power-down and latch enable from kit buffers, released together
VPD pdsrc 0 PWL(0 {vddd} {release} {vddd} {release+1n} 0)
RPD pdsrc pdin 50
XPDBUF pda pdin vddd 0 sg13g2_buf_1
VLEN lensrc 0 PWL(0 0 {release} 0 {release+1n} {vddd})
RLEN lensrc lenin 50
XLENBUF len lenin vddd 0 sg13g2_buf_1

* top plates at the common mode
VINN innsrc 0 0.7
RINN innsrc inn 100
CINN inn 0 5p
VINP inpsrc 0 0.7
RINP inpsrc inp 100
CINP inp 0 5p

* clock runs through power-down
VCLK clksrc 0 PULSE({vddd} 0 {period/2-0.5n} 1n 1n {period/2-1n} {period})
RCLK clksrc clk 50

* comparator cells, with the parent's wire loads
XPRE inp inn outp outn nbias vpre 0 baira_preamp
XLATCH outp outn clk len dec vdda 0 baira_latch
CWIREP outp 0 2f
CWIREN outn 0 2f
XLOAD decbuf dec vddd 0 sg13g2_buf_1
CDEC dec 0 5f

.control
save i(vdda) i(vpre) v(nbias)
tran 1n 1.6u

* power-down current over the last four cycles before release, bench source included
meas tran pd_supply avg i(vdda) from=0.667u to=1u
let powerdown_na = -pd_supply * 1e9
print powerdown_na

* tail current settled to 2%, read on nbias because the latch's kickback rides on
* the preamp's supply current. 2.4 mV is 2% of the current at the diode's gm/id
* of 8.5 (slow_cold l=2u rows of sizing/tables/gmid_nmos.csv).
meas tran tail_final avg i(vpre) from=1.5u to=1.6u
meas tran nbias_final avg v(nbias) from=1.5u to=1.6u
let nbias_deviation = abs(v(nbias) - nbias_final)
meas tran settled when nbias_deviation=2.4m cross=last
let wake_ns = (settled - 1u) * 1e9
let tail_ua = tail_final * 1e6
print tail_ua wake_ns

* supply current while converting, bench source included
meas tran run_supply avg i(vdda) from=1.5u to=1.6u
let supply_ua = -run_supply * 1e6
print supply_ua
.endc

.end
