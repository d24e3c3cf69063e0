baira comparator trip point, slow ramp with a coarse and a fine pass

.include $ROOT/benches/sources.spice
.include $ROOT/spice/baira_comparator.spice

* a tight truncation-error bound, because the default one sporadically
* stalls with a timestep too small a few hundred ps into a clock edge
.option trtol=1

.param period=83.333n
.param settle=2
.param center=0
.param span=10m
.param cycles=20

* supplies and bias
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
XIB vdda ibias 0 bench_ibias
XBIAS ibias 0 nbias vdda 0 baira_bias

* top plates, inp ramps across center +/- span in cycles periods
VINN innsrc 0 0.7
RINN innsrc inn 100
CINN inn 0 5p
VINP inpsrc 0 PWL(0 {0.7+center-span} {settle*period} {0.7+center-span} {(settle+cycles)*period} {0.7+center+span})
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
save v(inp) v(inn) v(dec) v(vdda)
let period = 83.333e-9

* coarse pass, 1 mV a cycle
tran 4n 1.84u
meas tran supply find v(vdda) at=1n
let half = supply / 2
meas tran coarse_cross when v(dec)=$&half rise=1 td=100n
let cycle = floor((coarse_cross - period / 2) / period)
let eval_after = period / 2 + cycle * period
let eval_before = eval_after - period
meas tran coarse_after_p find v(inp) at=$&eval_after
meas tran coarse_after_n find v(inn) at=$&eval_after
meas tran coarse_before_p find v(inp) at=$&eval_before
meas tran coarse_before_n find v(inn) at=$&eval_before
let coarse_trip = (coarse_after_p - coarse_after_n + coarse_before_p - coarse_before_n) / 2

* fine pass, 50 uV a cycle around the coarse trip
alterparam center = $&coarse_trip
alterparam span = 0.6m
alterparam cycles = 24
reset
tran 4n 2.17u
let period = 83.333e-9
meas tran supply find v(vdda) at=1n
let half = supply / 2
meas tran fine_cross when v(dec)=$&half rise=1 td=100n
let cycle = floor((fine_cross - period / 2) / period)
let eval_after = period / 2 + cycle * period
let eval_before = eval_after - period
meas tran fine_after_p find v(inp) at=$&eval_after
meas tran fine_after_n find v(inn) at=$&eval_after
meas tran fine_before_p find v(inp) at=$&eval_before
meas tran fine_before_n find v(inn) at=$&eval_before
let offset_mv = 1000 * (fine_after_p - fine_after_n + fine_before_p - fine_before_n) / 2
print offset_mv
.endc

.end
