baira_digital co-simulation: sar logic under icarus behind its kit cells

.include $ROOT/spice/baira_digital.spice

.param period = {1/12meg}
.param edge = 10n
.param slot = {edge + period/2 + 5n}
.param release = {edge + 3*period + 60n}
.csparam half = {0.5*vddd}
.csparam period = {period}
.csparam edge = {edge}
.csparam release = {release}

* supplies
* the digital supply ramps over the first nanosecond, because a receiver that
* starts powered glitches at 20 ps and can hide a control from the logic
VDDD vddd 0 pwl(0 0 1n {vddd})

* clock and power-down through 50 ohm
VCLK clk_source 0 pulse(0 {vddd} {edge} 1n 1n {period/2 - 1n} {period})
RCLK clk_source clk 50
* pd rises just after time zero because icarus clears its registers on the
* edge, not on the level that the operating point leaves
VPD pd_source 0 pwl(0 0 1n {vddd} {release} {vddd} {release + 1n} 0)
RPD pd_source pd 50

* range mode through 50 ohm: automatic, then fine only from conversion 4 and
* coarse only from conversion 5. Each change lands in cycle 1 of the
* conversion before, ahead of that conversion's range decision, which must not
* see it.
VMODE1 mode1_source 0 pwl(0 0 {edge+43.25*period} 0 {edge+43.25*period+1n} {vddd})
VMODE0 mode0_source 0 pwl(0 0 {edge+31.25*period} 0 {edge+31.25*period+1n} {vddd}
+ {edge+43.25*period} {vddd} {edge+43.25*period+1n} 0)
RMODE1 mode1_source range_mode1 50
RMODE0 mode0_source range_mode0 50

* decision pattern, one slot per cycle from just after each falling edge,
* for the words 357 (fine), 1692 (coarse, 211), 170 (fine), 486 (fine only,
* range decision high) and 52 (coarse only, 6, range decision low)
VDEC dec_source 0 pwl(
+ 0 0 {slot+6*period} 0 {slot+6*period+1n} {vdd}
+ {slot+8*period} {vdd} {slot+8*period+1n} 0
+ {slot+9*period} 0 {slot+9*period+1n} {vdd}
+ {slot+10*period} {vdd} {slot+10*period+1n} 0
+ {slot+11*period} 0 {slot+11*period+1n} {vdd}
+ {slot+13*period} {vdd} {slot+13*period+1n} 0
+ {slot+15*period} 0 {slot+15*period+1n} {vdd}
+ {slot+16*period} {vdd} {slot+16*period+1n} 0
+ {slot+17*period} 0 {slot+17*period+1n} {vdd}
+ {slot+18*period} {vdd} {slot+18*period+1n} 0
+ {slot+20*period} 0 {slot+20*period+1n} {vdd}
+ {slot+21*period} {vdd} {slot+21*period+1n} 0
+ {slot+22*period} 0 {slot+22*period+1n} {vdd}
+ {slot+24*period} {vdd} {slot+24*period+1n} 0
+ {slot+25*period} 0 {slot+25*period+1n} {vdd}
+ {slot+26*period} {vdd} {slot+26*period+1n} 0
+ {slot+28*period} 0 {slot+28*period+1n} {vdd}
+ {slot+32*period} {vdd} {slot+32*period+1n} 0
+ {slot+34*period} 0 {slot+34*period+1n} {vdd}
+ {slot+35*period} {vdd} {slot+35*period+1n} 0
+ {slot+36*period} 0 {slot+36*period+1n} {vdd}
+ {slot+37*period} {vdd} {slot+37*period+1n} 0
+ {slot+38*period} 0 {slot+38*period+1n} {vdd}
+ {slot+39*period} {vdd} {slot+39*period+1n} 0
+ {slot+40*period} 0 {slot+40*period+1n} {vdd}
+ {slot+41*period} {vdd} {slot+41*period+1n} 0
+ {slot+44*period} 0 {slot+44*period+1n} {vdd}
+ {slot+49*period} {vdd} {slot+49*period+1n} 0
+ {slot+51*period} 0 {slot+51*period+1n} {vdd}
+ {slot+53*period} {vdd} {slot+53*period+1n} 0
+ {slot+63*period} 0 {slot+63*period+1n} {vdd}
+ {slot+65*period} {vdd} {slot+65*period+1n} 0)

* sr latch output resistance and the wire from the comparator
RDEC dec_source dec 1k
CDEC dec 0 5f

XDIG clk pd dec range_mode1 range_mode0 smp top hi9 hi8 hi7 hi6 hi5 hi4 hi3 hi2 hi1 hi0 coarse len pda
+ data11 data10 data9 data8 data7 data6 data5 data4 data3 data2 data1 data0
+ range valid vddd 0 baira_digital

* loads
* smp now drives only the shared non-overlap cell, and the first cut's load
* for eleven drivers is kept as the harder case
CSMP smp 0 100f
* top and hi9 each drive the widest switch drivers
CTOP top 0 30f
CHI9 hi9 0 30f
CHI8 hi8 0 15f
CHI7 hi7 0 10f
CHI6 hi6 0 10f
CHI5 hi5 0 10f
CHI4 hi4 0 10f
CHI3 hi3 0 10f
CHI2 hi2 0 10f
CHI1 hi1 0 10f
CHI0 hi0 0 10f
CCOARSE coarse 0 10f
CLEN len 0 10f
* pda reaches the bias switches and the preamp tail
CPDA pda 0 20f
CD11 data11 0 10f
CD10 data10 0 10f
CD9 data9 0 10f
CD8 data8 0 10f
CD7 data7 0 10f
CD6 data6 0 10f
CD5 data5 0 10f
CD4 data4 0 10f
CD3 data3 0 10f
CD2 data2 0 10f
CD1 data1 0 10f
CD0 data0 0 10f
CRANGE range 0 10f
CVALID valid 0 10f

.control
save v(clk) v(smp) v(top) v(hi9) v(hi8) v(hi7) v(hi6) v(hi5) v(hi4) v(hi3)
+ v(hi2) v(hi1) v(hi0) v(coarse) v(len) v(pda) v(data11) v(data10) v(data9)
+ v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2) v(data1)
+ v(data0) v(range) v(valid)
tran 0.5n 5.62u

* top must fall within 1 ns of the clock's falling edge in cycle 1
meas tran top_fall_delay trig v(clk) val=$&half fall=8 targ v(top) val=$&half fall=1
let top_errors = (top_fall_delay lt 0) + (top_fall_delay gt 1n)
* linearize starts a new plot, so the count is carried in a variable
set top_errors = "$&top_errors"

linearize v(clk) v(smp) v(top) v(hi9) v(hi8) v(hi7) v(hi6) v(hi5) v(hi4)
+ v(hi3) v(hi2) v(hi1) v(hi0) v(coarse) v(len) v(pda) v(data11) v(data10)
+ v(data9) v(data8) v(data7) v(data6) v(data5) v(data4) v(data3) v(data2)
+ v(data1) v(data0) v(range) v(valid)
let step = time[1] - time[0]

let errors = $top_errors

* expected ranges used and bits, matching the pattern above
compose ranges values 0 1 0 0 1
compose bits values 1 0 1 1 0 0 1 0 1 0 1 1 0 1 0 0 1 1 0 1 0 1 0 1 0 1 0
+ 1 1 1 1 0 0 1 1 0 0 0 0 0 0 0 1 1 0
compose words values 357 1692 170 486 52

* check points: power-down before and after the first clock edges, released,
* then both halves of every cycle
let point = 0
let conversion = 0
let cycle = 0
let half_cycle = 0
let done = 0
let word = 0
let word_range = 0
while done eq 0
  let e_pda = 0
  let e_smp = 0
  let e_top = 1
  let e_hi = 0
  let e_coarse = 0
  let e_len = 0
  let e_data = word
  let e_range = word_range
  let e_valid = 0
  if point eq 0
    let t = edge/2
    let e_pda = 1
  end
  if point eq 1
    let t = release - 2*period
    let e_pda = 1
  end
  if point eq 2
    let t = edge + 5.5*period
  end
  if point gt 2
    let t = edge + 0.5n + (6 + 12*conversion + cycle + 0.25 + 0.5*half_cycle)*period
    let e_smp = cycle lt 2
    let e_top = (cycle eq 0) or ((cycle eq 1) and (half_cycle eq 0))
    let e_len = cycle ge 2
    let e_valid = (cycle eq 0) and (conversion gt 0)
    * range trial, 448 of the 512 units
    if cycle eq 2
      let e_hi = 896
    end
    if cycle ge 3
      let e_coarse = ranges[conversion]
      let e_hi = 2^(12 - cycle)
      let i = 0
      while i lt cycle - 3
        let e_hi = e_hi + bits[9*conversion + i] * 2^(9 - i)
        let i = i + 1
      end
    end
  end

  let index = floor(t/step + 0.5)
  let r_pda = v(pda)[index] gt half
  let r_smp = v(smp)[index] gt half
  let r_top = v(top)[index] gt half
  let r_coarse = v(coarse)[index] gt half
  let r_len = v(len)[index] gt half
  let r_range = v(range)[index] gt half
  let r_valid = v(valid)[index] gt half
  let r_hi = 0
  let weight = 1
  foreach name hi0 hi1 hi2 hi3 hi4 hi5 hi6 hi7 hi8 hi9
    let r_hi = r_hi + weight * (v($name)[index] gt half)
    let weight = 2 * weight
  end
  let r_data = 0
  let weight = 1
  foreach name data0 data1 data2 data3 data4 data5 data6 data7 data8 data9 data10 data11
    let r_data = r_data + weight * (v($name)[index] gt half)
    let weight = 2 * weight
  end

  let misses = (r_pda ne e_pda) + (r_smp ne e_smp) + (r_top ne e_top)
  let misses = misses + (r_hi ne e_hi) + (r_coarse ne e_coarse) + (r_len ne e_len)
  let misses = misses + (r_data ne e_data) + (r_range ne e_range) + (r_valid ne e_valid)
  if misses gt 0
    echo "miss at $&t s: pda $&r_pda smp $&r_smp top $&r_top hi $&r_hi coarse $&r_coarse len $&r_len data $&r_data range $&r_range valid $&r_valid"
  end
  let errors = errors + misses

  * the word is read in the cycle where valid is high
  if (point gt 2) and (cycle eq 0) and (half_cycle eq 0) and (conversion gt 0)
    let number = conversion
    echo "word$&number = $&r_data"
    echo "range$&number = $&r_range"
    let errors = errors + (r_data ne words[conversion - 1]) + (r_range ne ranges[conversion - 1])
  end

  let point = point + 1
  if point gt 3
    let half_cycle = half_cycle + 1
    if half_cycle eq 2
      let half_cycle = 0
      let cycle = cycle + 1
    end
    if cycle eq 12
      let cycle = 0
      let word = words[conversion]
      let word_range = ranges[conversion]
      let conversion = conversion + 1
    end
    if (conversion eq 5) and (cycle eq 1)
      let done = 1
    end
  end
end

echo "cosim_errors = $&errors"
.endc

.end
