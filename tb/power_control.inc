* JURAM supply power measurement

.control
set num_threads=1
save v(vdd) v(done) v(mark) i(vmacro) v(good0) v(good1) v(good2) v(good3) v(good4) v(good5) v(good6) v(good7) v(good8) v(good9)
* let steps grow to 400 ps between operations, since the print step alone would cap them at 100 ps
tran 100p 205n 0 400p

* the alternating reads must read back right
let last = length(time) - 1
let half = v(vdd)[last] / 2
let count = 1 * (v(good0)[last] gt half) + 2 * (v(good1)[last] gt half) + 4 * (v(good2)[last] gt half) + 8 * (v(good3)[last] gt half) + 16 * (v(good4)[last] gt half) + 32 * (v(good5)[last] gt half) + 64 * (v(good6)[last] gt half) + 128 * (v(good7)[last] gt half) + 256 * (v(good8)[last] gt half) + 512 * (v(good9)[last] gt half)
if v(done)[last] gt half
  echo "good_bits = $&count"
end

* macro supply over the whole cycles that mark spans
meas tran window_start when v(mark)=$&half rise=1
meas tran window_stop when v(mark)=$&half fall=1
meas tran macro_current avg i(vmacro) from=$&window_start to=$&window_stop
let window_ns = (window_stop - window_start) / 1n
echo "window_ns = $&window_ns"
let supply_power_mw = -1000 * macro_current * v(vdd)[last]
echo "supply_power_mw = $&supply_power_mw"
.endc
