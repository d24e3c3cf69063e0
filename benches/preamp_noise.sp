baira comparator noise, preamplifier gain and input capacitance

* the preamplifier runs continuously but the latch is clocked, and ngspice has
* no periodic noise analysis, so every noise figure here is a .noise estimate

.include $ROOT/benches/sources.spice
.include $ROOT/spice/baira_comparator.spice

* sparse solver, because klu returns wrong .noise results
.options sparse

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XIB vdda ibias 0 bench_ibias
XBIAS ibias 0 nbias vdda 0 baira_bias

* inputs at the top-plate common mode, latch held in reset
VINP inp 0 0.7 ac 1
VINN inn 0 0.7
VCLK clk 0 {vddd}
VLEN len 0 {vddd}
XCMP inp inn clk len nbias dec vdda 0 baira_comparator
XLOAD decbuf dec vddd 0 sg13g2_buf_1
CDEC dec 0 5f

* latch alone at the start of its evaluation, clock low and inputs at the
* preamp's output common mode. the plain clock-low operating point is the
* regenerated metastable one, with the pair in triode, so 1 MH chokes hold the
* precharged nodes at vdda for the operating point and leave them free above 1 kHz
.param latch_cm=0.8
VLATP latp 0 {latch_cm} ac 1
VLATN latn 0 {latch_cm}
VLATCLK latclk 0 0
VLATEN laten 0 {vddd}
XLAT latp latn latclk laten latdec vdda 0 baira_latch
XLATLOAD latdecbuf latdec vddd 0 sg13g2_buf_1
LHOLDDP xlat.diffp vdda 1meg
LHOLDDN xlat.diffn vdda 1meg
LHOLDLP xlat.latp vdda 1meg
LHOLDLN xlat.latn vdda 1meg

* latch released from reset, for the integration time
VWINP winp 0 {latch_cm}
VWINN winn 0 {latch_cm}
VWINCLK winclksrc 0 PWL(0 {vddd} 1n {vddd} 1.1n 0)
RWINCLK winclksrc winclk 50
XWIN winp winn winclk laten windec vdda 0 baira_latch
XWINLOAD windecbuf windec vddd 0 sg13g2_buf_1

* resistor noise check, one load resistor alone fed by a current source
XRCHECK rcheck 0 0 rppd w=0.5u l=52u
IRCHECK 0 rcheck 0 ac 1
RIDEAL rideal 0 1k noisy=1
IIDEAL 0 rideal 0 ac 1

.control
op
let tail_vds = v(xcmp.xpre.tail)
let out_cm = (v(xcmp.outp) + v(xcmp.outn)) / 2
print tail_vds out_cm
set latch_common = "$&out_cm"

* gain and gate capacitance on the inp top plate
ac dec 20 1k 10g
let gain = mag(v(xcmp.outp) - v(xcmp.outn))
meas ac preamp_gain find gain at=1k
let corner_gain = preamp_gain / sqrt(2)
meas ac bandwidth when gain=$&corner_gain fall=1
let bandwidth_mhz = bandwidth / 1e6
print bandwidth_mhz
let admittance = mag(i(vinp))
meas ac input_admittance find admittance at=1meg
let input_cap_ff = input_admittance / (2 * pi * 1e6) * 1e15
print input_cap_ff

* output noise from 1 kHz to 10 GHz, referred to the input by the low-frequency gain
noise v(xcmp.outp,xcmp.outn) vinp dec 20 1k 10g
setplot noise2
let preamp_noise_uv = onoise_total / ac1.preamp_gain * 1e6
print preamp_noise_uv

* resistor check, against an ideal resistor of the same value at 10 kHz
ac dec 1 10k 10k
let resistance = mag(v(rcheck))
alter rideal = $&resistance
print resistance
noise v(rcheck) IRCHECK dec 1 10k 10k
noise v(rideal) IIDEAL dec 1 10k 10k
let resistor_noise_ratio = noise3.onoise_spectrum / noise4.onoise_spectrum
print resistor_noise_ratio

* latch at the preamp's output common mode
alterparam latch_cm = $latch_common
reset
op
let latch_drain_v = v(xlat.diffp)
print latch_drain_v

* input-referred spectrum of the latch, differential drains over inp
noise v(xlat.diffp,xlat.diffn) vlatp dec 20 1k 1t
setplot noise5
let frequency_hz = frequency

* integration time, lclk rising to the latch nodes 10% down from vdda. the
* chokes are shorted first, because the transient stalls on them
alter lholddp = 1n
alter lholddn = 1n
alter lholdlp = 1n
alter lholdln = 1n
tran 2p 3n
let half = v(vdda)[0] / 2
let latch_low = 0.9 * v(vdda)[0]
let latch_cm_node = (v(xwin.latp) + v(xwin.latn)) / 2
meas tran lclk_edge when v(xwin.lclk)=$&half rise=1
meas tran latch_moved when latch_cm_node=$&latch_low fall=1
let integration_ps = (latch_moved - lclk_edge) * 1e12
print integration_ps

* a single pole of equal noise bandwidth, 1/(2 T), stands in for the sinc window
* of an integration over T, because its smooth shape integrates on the log grid
let corner_hz = 1 / (pi * integration_ps * 1e-12)
let f = noise5.frequency_hz
let points = length(f)
let weight = 1 / (1 + (f / corner_hz)^2)
let density = noise5.inoise_spectrum^2 * weight
let step_hz = f[1,points-1] - f[0,points-2]
let latch_input_noise_uv = sqrt(mean((density[1,points-1] + density[0,points-2]) / 2 * step_hz) * (points-1)) * 1e6

* known answer, a white spectrum of 1 V2/Hz must give 1/(2 T) on the same grid
let white_area = mean((weight[1,points-1] + weight[0,points-2]) / 2 * step_hz) * (points-1)
let window_check = white_area * 2 * integration_ps * 1e-12
print latch_input_noise_uv window_check

* comparator total, the latch referred through the preamp's gain
let latch_noise_uv = latch_input_noise_uv / ac1.preamp_gain
let noise_uv = sqrt(noise2.preamp_noise_uv^2 + latch_noise_uv^2)
print latch_noise_uv noise_uv
.endc

.end
