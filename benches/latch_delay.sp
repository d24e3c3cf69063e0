baira comparator decision time at 50 uV overdrive

.include $ROOT/benches/sources.spice
.include $ROOT/spice/baira_comparator.spice

* a tight truncation-error bound, because the default one sporadically
* stalls with a timestep too small a few hundred ps into a clock edge
.option trtol=1

.param period=83.333n
.param overdrive=50u
.param previous=-50u

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XIB vdda ibias 0 bench_ibias
XBIAS ibias 0 nbias vdda 0 baira_bias

* top plates, inp steps from previous to +overdrive at the rising edge before the fourth evaluation
VINN innsrc 0 0.7
RINN innsrc inn 100
CINN inn 0 5p
VINP inpsrc 0 PWL(0 {0.7+previous} {3*period} {0.7+previous} {3*period+1n} {0.7+overdrive})
RINP inpsrc inp 100
CINP inp 0 5p

* clock from vddd, falling edges at period/2 + k period start an evaluation
VCLK clksrc 0 PULSE({vddd} 0 {period/2-0.5n} 1n 1n {period/2-1n} {period})
RCLK clksrc clk 50
VLEN len 0 {vddd}

XCMP inp inn clk len nbias dec vdda 0 baira_comparator

* next stage, kit buffer and wire
XLOAD decbuf dec vddd 0 sg13g2_buf_1
CDEC dec 0 5f

.control
save v(clk) v(dec) v(vdda) v(vddd)

* from -50 uV to +50 uV
tran 0.1n 300n
meas tran supply find v(vdda) at=1n
meas tran clock_supply find v(vddd) at=1n
let half = supply / 2
let clock_half = clock_supply / 2
meas tran edge when v(clk)=$&clock_half fall=4
meas tran decided when v(dec)=$&half rise=1 td=251n
let latch_delay_ns = (decided - edge) * 1e9
print latch_delay_ns

* recovery from the range cycle, inp at 0.08 V, then +50 uV
alterparam previous = -0.62
reset
tran 0.1n 300n
meas tran supply find v(vdda) at=1n
meas tran clock_supply find v(vddd) at=1n
let half = supply / 2
let clock_half = clock_supply / 2
meas tran edge when v(clk)=$&clock_half fall=4
meas tran decided when v(dec)=$&half rise=1 td=251n
let recovery_delay_ns = (decided - edge) * 1e9
print recovery_delay_ns
.endc

.end
