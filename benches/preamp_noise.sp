baira preamplifier noise, gain and input capacitance

* the preamplifier runs continuously but the latch is clocked, so this
* .noise figure at the reset operating point is an estimate of the comparator noise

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
let noise_uv = onoise_total / ac1.preamp_gain * 1e6
print noise_uv

* resistor check, against an ideal resistor of the same value at 10 kHz
ac dec 1 10k 10k
let resistance = mag(v(rcheck))
alter rideal = $&resistance
print resistance
noise v(rcheck) IRCHECK dec 1 10k 10k
noise v(rideal) IIDEAL dec 1 10k 10k
let resistor_noise_ratio = noise3.onoise_spectrum / noise4.onoise_spectrum
print resistor_noise_ratio
.endc

.end
