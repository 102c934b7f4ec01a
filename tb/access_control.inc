* JURAM read access measurement

.control
set num_threads=1
save v(vdd) v(clk) v(done) v(mark) v(good0) v(good1) v(good2) v(good3) v(good4) v(good5) v(good6) v(good7) v(good8) v(good9)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
* let steps grow to 400 ps between operations, since the print step alone would cap them at 100 ps
tran 100p 95n 0 400p

* both timed reads must read back right
let last = length(time) - 1
let half = v(vdd)[last] / 2
let count = 1 * (v(good0)[last] gt half) + 2 * (v(good1)[last] gt half) + 4 * (v(good2)[last] gt half) + 8 * (v(good3)[last] gt half) + 16 * (v(good4)[last] gt half) + 32 * (v(good5)[last] gt half) + 64 * (v(good6)[last] gt half) + 128 * (v(good7)[last] gt half) + 256 * (v(good8)[last] gt half) + 512 * (v(good9)[last] gt half)
if v(done)[last] gt half
  echo "good_bits = $&count"
end

* accepting clock edges of the two timed reads
meas tran mark_rise when v(mark)=$&half rise=1
meas tran mark_fall when v(mark)=$&half rise=2
let before_rise = mark_rise - 1n
let before_fall = mark_fall - 1n
meas tran clock_rise when v(clk)=$&half rise=1 td=$&before_rise
meas tran clock_fall when v(clk)=$&half rise=1 td=$&before_fall

* slowest bit, q rising in the first read and falling in the second
let worst = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_rise when v(q{$bit})=$&half rise=1 td=$&mark_rise
  meas tran q_fall when v(q{$bit})=$&half fall=1 td=$&mark_fall
  let rise_ns = (q_rise - clock_rise) / 1n
  let fall_ns = (q_fall - clock_fall) / 1n
  if rise_ns gt worst
    let worst = rise_ns
  end
  if fall_ns gt worst
    let worst = fall_ns
  end
  unlet q_rise
  unlet q_fall
end
let read_access_ns = worst
echo "read_access_ns = $&read_access_ns"
.endc
