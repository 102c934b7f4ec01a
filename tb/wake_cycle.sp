* JURAM retention entry and wake-up

* Two words are written, the sequencer takes the macro into retention for eight periods and
* wakes it, and both words are read back. The sleep is far too short for the source line to
* reach its retention level; the run shows the order of entry and the clamps, and the wake
* bench shows retention itself.
.include spice/juram_macro.sp
.include tb/juram_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_sleep.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

.csparam supply = {vdd}

* KLU ran the 2,300 devices about a tenth faster than the default solver
.options klu

.control
set num_threads=1
save v(vdd) i(vmacro) v(slp) v(done) v(good0) v(good1) v(good2) v(good3) v(good4) v(good5) v(good6) v(good7) v(good8) v(good9)
save v(xmacro.hold) v(xmacro.vddp) v(xmacro.vssa) v(xmacro.wl0) v(xmacro.wl1) v(xmacro.wl2) v(xmacro.wl3) v(xmacro.wl4) v(xmacro.wl5) v(xmacro.wl6) v(xmacro.wl7) v(xmacro.wl8) v(xmacro.wl9) v(xmacro.wl10) v(xmacro.wl11) v(xmacro.wl12) v(xmacro.wl13) v(xmacro.wl14) v(xmacro.wl15)
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) v(q10) v(q11) v(q12) v(q13) v(q14) v(q15)
save v(xmacro.bl0) v(xmacro.blb0) v(xmacro.bl1) v(xmacro.blb1) v(xmacro.bl2) v(xmacro.blb2) v(xmacro.bl3) v(xmacro.blb3) v(xmacro.bl4) v(xmacro.blb4) v(xmacro.bl5) v(xmacro.blb5) v(xmacro.bl6) v(xmacro.blb6) v(xmacro.bl7) v(xmacro.blb7) v(xmacro.bl8) v(xmacro.blb8) v(xmacro.bl9) v(xmacro.blb9) v(xmacro.bl10) v(xmacro.blb10) v(xmacro.bl11) v(xmacro.blb11) v(xmacro.bl12) v(xmacro.blb12) v(xmacro.bl13) v(xmacro.blb13) v(xmacro.bl14) v(xmacro.blb14) v(xmacro.bl15) v(xmacro.blb15)

* steps of up to 200 ps between operations, as in the three-word run
tran 100p 125n 0 200p

* waveforms for the datasheet's timing diagram
wrdata retention_cycle.txt v(slp) v(xmacro.hold) v(xmacro.vddp) v(xmacro.vssa) v(xmacro.wl0) v(xmacro.wl15) v(q0) v(q1) v(xmacro.bl0) i(vmacro)

* both words and q after the wake-up read back right
let last = length(time) - 1
let half = supply / 2
let count = 1 * (v(good0)[last] gt half) + 2 * (v(good1)[last] gt half) + 4 * (v(good2)[last] gt half) + 8 * (v(good3)[last] gt half) + 16 * (v(good4)[last] gt half) + 32 * (v(good5)[last] gt half) + 64 * (v(good6)[last] gt half) + 128 * (v(good7)[last] gt half) + 256 * (v(good8)[last] gt half) + 512 * (v(good9)[last] gt half)
if v(done)[last] lt half
  echo "the reads did not finish"
  quit 1
end
echo "good_bits = $&count"

* the sleep, from slp rising at the macro pin to slp falling, after the power-up wake-up
meas tran power_up_wake when v(slp)=$&half fall=1
meas tran sleep_start when v(slp)=$&half rise=1 td=$&power_up_wake
meas tran sleep_end when v(slp)=$&half fall=1 td=$&sleep_start
let sleep_ns = (sleep_end - sleep_start) / 1n
echo "sleep_ns = $&sleep_ns"

* clamps and precharge through the sleep
* The hold latch sets within a nanosecond of slp; from then on every word line and q must stay
* low and every bitline at the supply.
let clamped = sleep_start + 2n
let wl_max = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level max v(xmacro.wl{$row}) from=$&clamped to=$&sleep_end
  if level gt wl_max
    let wl_max = level
  end
  unlet level
end
let q_max = 0
let bitline_min = supply
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  meas tran level max v(q{$bit}) from=$&clamped to=$&sleep_end
  if level gt q_max
    let q_max = level
  end
  unlet level
  meas tran level min v(xmacro.bl{$bit}) from=$&clamped to=$&sleep_end
  if level lt bitline_min
    let bitline_min = level
  end
  unlet level
  meas tran level min v(xmacro.blb{$bit}) from=$&clamped to=$&sleep_end
  if level lt bitline_min
    let bitline_min = level
  end
  unlet level
end
meas tran hold_low min v(xmacro.hold) from=$&clamped to=$&sleep_end
meas tran vddp_end find v(xmacro.vddp) at=$&sleep_end
meas tran vssa_end find v(xmacro.vssa) at=$&sleep_end
let sleep_wl_max_mv = 1000 * wl_max
let sleep_q_max_mv = 1000 * q_max
let sleep_bitline_drop_mv = 1000 * (supply - bitline_min)
let sleep_hold_min_mv = 1000 * hold_low
let sleep_vddp_end_mv = 1000 * vddp_end
let sleep_vssa_end_mv = 1000 * vssa_end
echo "sleep_wl_max_mv = $&sleep_wl_max_mv"
echo "sleep_q_max_mv = $&sleep_q_max_mv"
echo "sleep_bitline_drop_mv = $&sleep_bitline_drop_mv"
echo "sleep_hold_min_mv = $&sleep_hold_min_mv"
echo "sleep_vddp_end_mv = $&sleep_vddp_end_mv"
echo "sleep_vssa_end_mv = $&sleep_vssa_end_mv"
.endc
