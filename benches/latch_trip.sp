baira latch trip point through the preamplifier's output resistance, slow ramp with a coarse and a fine pass

.include $ROOT/spice/baira_latch.spice

* a tight truncation-error bound, because the default one sporadically
* stalls with a timestep too small a few hundred ps into a clock edge
.option trtol=1

.param period=83.333n
.param settle=2
.param center=0
.param span=10m
.param cycles=20
* the preamplifier's loads drop 0.4 V
.param outcm={vdd-0.4}

* supplies
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}

* preamplifier outputs, each through its rppd load with its band-limit capacitor,
* inp ramps across center +/- span around the output common mode
VINN innsrc 0 {outcm}
XRINN innsrc inn 0 rppd w=0.5u l=52u
XCINN inn 0 cap_cmim w=9.5u l=9.5u
VINP inpsrc 0 PWL(0 {outcm+center-span} {settle*period} {outcm+center-span} {(settle+cycles)*period} {outcm+center+span})
XRINP inpsrc inp 0 rppd w=0.5u l=52u
XCINP inp 0 cap_cmim w=9.5u l=9.5u

* clock from vddd, falling edges at period/2 + k period start an evaluation
VCLK clksrc 0 PULSE({vddd} 0 {period/2-0.5n} 1n 1n {period/2-1n} {period})
RCLK clksrc clk 50
VLEN len 0 {vddd}

XLAT inp inn clk len dec vdda 0 baira_latch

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
let trip_mv = 1000 * (fine_after_p - fine_after_n + fine_before_p - fine_before_n) / 2
print trip_mv
.endc

.end
