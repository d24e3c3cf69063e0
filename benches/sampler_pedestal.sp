baira sampler pedestal, difference of the charges injected on TOPP and TOPN at the opening edge

.param ttop=5n
.param level=0.2

* supplies and bench sources with their impedances
VDDA vdda 0 {vdd}
VDDD vddd 0 {vddd}
VINPS vinps 0 {level}
RINP vinps vinp 1k
VINNS vinns 0 0.2
RINN vinns vinn 1k
VRLS vrls 0 0.2
RRL vrls vrl 100
VCMS vcms 0 0.7
RCM vcms vcm 100

* sampling phase held, the top switches opened by a kit buffer as the logic drives them
VSIN sin 0 {vdd}
VSINB sinb 0 0
VREF ref 0 0
VTOPS tops 0 PWL(0 {vddd} {ttop} {vddd} {ttop+80p} 0)
RTOP tops top_tx 50
XTOP top top_tx vddd 0 sg13g2_buf_4

XSMP topp topn vcm vinn vrl bn top sin sinb ref vdda 0 baira_sampler

* each array as one capacitor of the area of 512 units of 2.53 um, the p array's
* bottom plates on vinp and the n array's on bn; the comparator's input on each side
XARP topp vinp cap_cmim w=57.25u l=57.25u
XARN topn bn cap_cmim w=57.25u l=57.25u
XCMP topp 0 cap_cmim w=12.35u l=12.35u
XCMN topn 0 cap_cmim w=12.35u l=12.35u

.control
save v(topp) v(topn)
let before = 5e-9 - 0.5e-9
let after = 5e-9 + 20e-9

* the lower end of the input range, both bottom plates at 0.2 V
tran 20p 26n
let difference = v(topp) - v(topn)
meas tran low_before find difference at=$&before
meas tran low_after find difference at=$&after
let pedestal_uv = (low_after - low_before) * 1e6
print pedestal_uv

* the top of the input range
alterparam level = 0.8
reset
tran 20p 26n
let before = 5e-9 - 0.5e-9
let after = 5e-9 + 20e-9
let difference = v(topp) - v(topn)
meas tran high_before find difference at=$&before
meas tran high_after find difference at=$&after
let pedestal_uv = (high_after - high_before) * 1e6
print pedestal_uv
.endc

.end
