BAIRA word reader, sourced by the conversion decks after their run
.control
let period = 1/12e6
meas tran supply_d find v(vddd) at=10n
let half = supply_d/2
meas tran release when v(pd_src)=$&half fall=1
echo "# conversions read by benches/read_codes.ctl" > codes.txt

let k = 1
while k <= conversions
  meas tran valid_rise when v(valid)=$&half rise=$&k
  let t_read = valid_rise + 20n
  let t_sample = valid_rise - 11*period
  meas tran v_signal find v(signal) at=$&t_sample
  meas tran v_column find v(vinn_src) at=$&t_sample
  let input_uv = (v_signal - v_column)*1e6
  meas tran b11 find v(data11) at=$&t_read
  meas tran b10 find v(data10) at=$&t_read
  meas tran b9 find v(data9) at=$&t_read
  meas tran b8 find v(data8) at=$&t_read
  meas tran b7 find v(data7) at=$&t_read
  meas tran b6 find v(data6) at=$&t_read
  meas tran b5 find v(data5) at=$&t_read
  meas tran b4 find v(data4) at=$&t_read
  meas tran b3 find v(data3) at=$&t_read
  meas tran b2 find v(data2) at=$&t_read
  meas tran b1 find v(data1) at=$&t_read
  meas tran b0 find v(data0) at=$&t_read
  meas tran flag find v(range) at=$&t_read
  echo "conversion $&k $&input_uv $&supply_d $&flag $&b11 $&b10 $&b9 $&b8 $&b7 $&b6 $&b5 $&b4 $&b3 $&b2 $&b1 $&b0" >> codes.txt
  let k = k + 1
end

meas tran first_valid when v(valid)=$&half rise=1
let first_done = (first_valid - release)*1e6
.endc
