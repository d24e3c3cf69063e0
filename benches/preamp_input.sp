baira preamplifier input capacitance at the top-plate common mode

.include $ROOT/benches/sources.spice
.include $ROOT/spice/baira_bias.spice
.include $ROOT/spice/baira_latch.spice

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XIB vdda ibias 0 bench_ibias
XBIAS ibias 0 nbias vdda 0 baira_bias

* inputs at 0.7 V, outputs on the latch held in reset and the parent's wire
VINP inp 0 dc 0.7 ac 1
VINN inn 0 dc 0.7 ac 0
XPRE inp inn outp outn nbias vdda 0 baira_preamp
CWIREP outp 0 2f
CWIREN outn 0 2f
VCLK clk 0 {vddd}
VLEN len 0 {vddd}
XLATCH outp outn clk len dec vdda 0 baira_latch
CDEC dec 0 5f

.control
op
let output_cm = (v(outp) + v(outn)) / 2
print output_cm

* each side in turn, current of its source at 1 MHz over 2 pi f
ac lin 1 1meg 1meg
let input_cap_ff = mag(i(vinp)) / (2 * pi * 1e6) * 1e15
print input_cap_ff
alter @vinp[acmag] = 0
alter @vinn[acmag] = 1
ac lin 1 1meg 1meg
let input_cap_ff = mag(i(vinn)) / (2 * pi * 1e6) * 1e15
print input_cap_ff
.endc

.end
