* JURAM 64-word wake-up from retention

* The run starts from the retention operating point, as in the 16-word wake-up: the sequencer
* held in reset with slp high, the 1024 cells holding the checkerboard, and the source line and
* gated rail left free. The deck checks that state before the wake-up, then reads every word back.
.include spice/juram64_macro.sp
.include tb/juram64_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern64_wake.vvp"] delay={logic_delay}

* reset from power-up
* rst_n is low in the operating point, so the sequencer's reset holds slp high there.
vreset reset_source 0 pwl(0 0 3n 0 3.05n {vdd})

* guide the operating point to the held checkerboard
.include tb/retention64_state.inc
.nodeset v(xmacro.vssa)=0.5 v(xmacro.vddp)=0 v(xmacro.iso_i)={vdd} v(xmacro.xpgate.vddp_b)={vdd}
.nodeset v(xmacro.hold)={vdd} v(xmacro.hold_b)=0 v(xmacro.slp_i)={vdd} v(xmacro.slp_b_i)=0
.nodeset v(xmacro.bl0)={vdd} v(xmacro.blb0)={vdd} v(xmacro.bl1)={vdd} v(xmacro.blb1)={vdd} v(xmacro.bl2)={vdd} v(xmacro.blb2)={vdd} v(xmacro.bl3)={vdd} v(xmacro.blb3)={vdd}
.nodeset v(xmacro.bl4)={vdd} v(xmacro.blb4)={vdd} v(xmacro.bl5)={vdd} v(xmacro.blb5)={vdd} v(xmacro.bl6)={vdd} v(xmacro.blb6)={vdd} v(xmacro.bl7)={vdd} v(xmacro.blb7)={vdd}
.nodeset v(xmacro.bl8)={vdd} v(xmacro.blb8)={vdd} v(xmacro.bl9)={vdd} v(xmacro.blb9)={vdd} v(xmacro.bl10)={vdd} v(xmacro.blb10)={vdd} v(xmacro.bl11)={vdd} v(xmacro.blb11)={vdd}
.nodeset v(xmacro.bl12)={vdd} v(xmacro.blb12)={vdd} v(xmacro.bl13)={vdd} v(xmacro.blb13)={vdd} v(xmacro.bl14)={vdd} v(xmacro.blb14)={vdd} v(xmacro.bl15)={vdd} v(xmacro.blb15)={vdd}

.csparam supply = {vdd}

* KLU, and room for Newton to settle from the node sets
.options klu itl1=500

.control
set num_threads=1

* status bits, rails and outputs
save v(vdd) i(vmacro) v(slp) v(mark) v(done) v(chk) v(good0) v(good1) v(good2) v(good3) v(good4) v(good5) v(good6) v(good7) v(good8) v(good9) v(good10)
save v(xmacro.vssa) v(xmacro.vddp) v(xmacro.se_i) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
let row = 0
while row lt 64
  set r = "$&row"
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save v(xmacro.xarray.q_{$r}_{$c}) v(xmacro.xarray.qb_{$r}_{$c})
  end
  let row = row + 1
end

* steps of up to 200 ps between operations, as in the 16-word wake-up
* 65 reads of 10 ns follow the reset and the wake-up, and done rises near 669 ns.
tran 100p 680n 0 200p

* the run must start from retention: every cell held, the rails at their sleep levels
let held_min = supply
let row = 0
while row lt 64
  set r = "$&row"
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = v(xmacro.xarray.q_{$r}_{$c})[0] - v(xmacro.xarray.qb_{$r}_{$c})[0]
    if ((row + $c) % 2) eq 1
      let held = 0 - held
    end
    if held lt held_min
      let held_min = held
    end
  end
  let row = row + 1
end
let rails = supply - v(xmacro.vssa)[0]
let start_vssa_mv = 1000 * v(xmacro.vssa)[0]
let start_vddp_mv = 1000 * v(xmacro.vddp)[0]
echo "at the start the weakest cell holds $&held_min V across rails of $&rails V"
echo "at the start vssa is $&start_vssa_mv mV and vddp $&start_vddp_mv mV"
if held_min lt 0.9 * rails
  echo "a cell does not hold its data at the start, so the run is not from retention"
  quit 1
end
if (v(xmacro.vssa)[0] lt 0.3) | (v(xmacro.vddp)[0] gt 0.1 * supply) | (v(slp)[0] lt 0.9 * supply)
  echo "the rails or slp are not at their sleep levels at the start, so the run is not from retention"
  quit 1
end

* every word read back right
let last = length(time) - 1
let half = supply / 2
if v(done)[last] lt half
  echo "the reads did not finish"
  quit 1
end
meas tran reads_end when v(done)=$&half rise=1
let reads_end_ns = reads_end / 1n
echo "the reads finished at $&reads_end_ns ns"

let count = 1 * (v(good0)[last] gt half) + 2 * (v(good1)[last] gt half) + 4 * (v(good2)[last] gt half) + 8 * (v(good3)[last] gt half) + 16 * (v(good4)[last] gt half) + 32 * (v(good5)[last] gt half) + 64 * (v(good6)[last] gt half) + 128 * (v(good7)[last] gt half) + 256 * (v(good8)[last] gt half) + 512 * (v(good9)[last] gt half) + 1024 * (v(good10)[last] gt half)
echo "good_bits = $&count"

* wake-up from slp falling at the macro pin to ready, which mark follows
meas tran wake_start when v(slp)=$&half fall=1
meas tran wake_end when v(mark)=$&half rise=1
let wake_ns = (wake_end - wake_start) / 1n
echo "wake_ns = $&wake_ns"

* supply peaks while waking and while reading
* The supply source's current is negative when the macro draws, so each peak is a minimum.
meas tran rush_peak max i(vmacro) from=$&wake_start to=$&wake_end
meas tran rush_low min i(vmacro) from=$&wake_start to=$&wake_end
let run_end = time[last]
meas tran read_low min i(vmacro) from=$&wake_end to=$&run_end
let rush_ratio = rush_low / read_low
let rush_ma = -1000 * rush_low
let read_peak_ma = -1000 * read_low
echo "rush_ma = $&rush_ma"
echo "read_peak_ma = $&read_peak_ma"
echo "rush_ratio = $&rush_ratio"

* q low from reset to the first read
meas tran first_read when v(xmacro.se_i)=$&half rise=1
let q_max = 0
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran q_top max v(q{$bit}) from=0 to=$&first_read
  if q_top gt q_max
    let q_max = q_top
  end
  unlet q_top
end
let q_before_read_mv = 1000 * q_max
echo "q_before_read_mv = $&q_before_read_mv"
.endc
