* JURAM sleep current

* The radio stops the clock and leaves the macro pins at their idle levels: precharge
* on, wl_en, we and se low, and the address and data at 0, as after reset. slp stays low,
* so the periphery header is on and the array's source switch closed.
.include spice/juram_macro.sp
.include tb/juram_bench_inverter.inc

vmacro vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* idle pins through bench inverters
* Each source is the inverse of its pin.
vhigh idle_high 0 {vdd}
xdrive_low idle_high pin_low bench_vdd 0 juram_bench_inverter

* whole macro on one supply
xmacro vdd 0 pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 juram_macro

* the same blocks, wired as in juram_macro, each on a supply of its own
* Bitline leakage into the cells, write drivers and sense amplifiers flows through the
* precharge devices, so it is counted under precharge here. The gated blocks draw from the
* header's rail through a tap each, and each block's figure adds its tap to its own supply,
* so the header's figure is only what the header itself draws. Every clamp sinks into 0 V.
vbuffers  vdd_buffers  0 {vdd}
vdecoder  vdd_decoder  0 {vdd}
varray    vdd_array    0 {vdd}
vprecharge vdd_precharge 0 {vdd}
vdrivers  vdd_drivers  0 {vdd}
vsense    vdd_sense    0 {vdd}
vheader   vdd_header   0 {vdd}
vtap_buffers vddp vddp_buffers 0
vtap_decoder vddp vddp_decoder 0
vtap_drivers vddp vddp_drivers 0
vtap_sense   vddp vddp_sense   0

xbuffers pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low hold hold_b
+ pc_b wl_en we se iso a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 slp slp_b vdd_buffers vddp_buffers 0 0 juram_ctrlbuf
xheader vdd_header 0 vddp slp slp_b hold hold_b juram_pgate
xrailbias vssa 0 slp_b juram_railbias
xdecoder a0 a1 a2 a3 wl_en hold
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd_decoder vddp_decoder 0 0 juram_rowdec
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd_array vssa vdd_array 0 juram_array
xpre0  bl0  blb0  pc_b vdd_precharge juram_precharge
xpre1  bl1  blb1  pc_b vdd_precharge juram_precharge
xpre2  bl2  blb2  pc_b vdd_precharge juram_precharge
xpre3  bl3  blb3  pc_b vdd_precharge juram_precharge
xpre4  bl4  blb4  pc_b vdd_precharge juram_precharge
xpre5  bl5  blb5  pc_b vdd_precharge juram_precharge
xpre6  bl6  blb6  pc_b vdd_precharge juram_precharge
xpre7  bl7  blb7  pc_b vdd_precharge juram_precharge
xpre8  bl8  blb8  pc_b vdd_precharge juram_precharge
xpre9  bl9  blb9  pc_b vdd_precharge juram_precharge
xpre10 bl10 blb10 pc_b vdd_precharge juram_precharge
xpre11 bl11 blb11 pc_b vdd_precharge juram_precharge
xpre12 bl12 blb12 pc_b vdd_precharge juram_precharge
xpre13 bl13 blb13 pc_b vdd_precharge juram_precharge
xpre14 bl14 blb14 pc_b vdd_precharge juram_precharge
xpre15 bl15 blb15 pc_b vdd_precharge juram_precharge
xwdrv0  bl0  blb0  d0  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv1  bl1  blb1  d1  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv2  bl2  blb2  d2  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv3  bl3  blb3  d3  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv4  bl4  blb4  d4  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv5  bl5  blb5  d5  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv6  bl6  blb6  d6  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv7  bl7  blb7  d7  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv8  bl8  blb8  d8  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv9  bl9  blb9  d9  we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv10 bl10 blb10 d10 we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv11 bl11 blb11 d11 we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv12 bl12 blb12 d12 we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv13 bl13 blb13 d13 we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv14 bl14 blb14 d14 we vdd_drivers vddp_drivers 0 juram_wdrv
xwdrv15 bl15 blb15 d15 we vdd_drivers vddp_drivers 0 juram_wdrv
xsa0  bl0  blb0  se iso hold sq0  vdd_sense vddp_sense 0 0 juram_sa
xsa1  bl1  blb1  se iso hold sq1  vdd_sense vddp_sense 0 0 juram_sa
xsa2  bl2  blb2  se iso hold sq2  vdd_sense vddp_sense 0 0 juram_sa
xsa3  bl3  blb3  se iso hold sq3  vdd_sense vddp_sense 0 0 juram_sa
xsa4  bl4  blb4  se iso hold sq4  vdd_sense vddp_sense 0 0 juram_sa
xsa5  bl5  blb5  se iso hold sq5  vdd_sense vddp_sense 0 0 juram_sa
xsa6  bl6  blb6  se iso hold sq6  vdd_sense vddp_sense 0 0 juram_sa
xsa7  bl7  blb7  se iso hold sq7  vdd_sense vddp_sense 0 0 juram_sa
xsa8  bl8  blb8  se iso hold sq8  vdd_sense vddp_sense 0 0 juram_sa
xsa9  bl9  blb9  se iso hold sq9  vdd_sense vddp_sense 0 0 juram_sa
xsa10 bl10 blb10 se iso hold sq10 vdd_sense vddp_sense 0 0 juram_sa
xsa11 bl11 blb11 se iso hold sq11 vdd_sense vddp_sense 0 0 juram_sa
xsa12 bl12 blb12 se iso hold sq12 vdd_sense vddp_sense 0 0 juram_sa
xsa13 bl13 blb13 se iso hold sq13 vdd_sense vddp_sense 0 0 juram_sa
xsa14 bl14 blb14 se iso hold sq14 vdd_sense vddp_sense 0 0 juram_sa
xsa15 bl15 blb15 se iso hold sq15 vdd_sense vddp_sense 0 0 juram_sa

* load every q with an inverter and 5 fF
xload_q0 q0 load_q0 bench_vdd 0 juram_bench_inverter
xload_q1 q1 load_q1 bench_vdd 0 juram_bench_inverter
xload_q2 q2 load_q2 bench_vdd 0 juram_bench_inverter
xload_q3 q3 load_q3 bench_vdd 0 juram_bench_inverter
xload_q4 q4 load_q4 bench_vdd 0 juram_bench_inverter
xload_q5 q5 load_q5 bench_vdd 0 juram_bench_inverter
xload_q6 q6 load_q6 bench_vdd 0 juram_bench_inverter
xload_q7 q7 load_q7 bench_vdd 0 juram_bench_inverter
xload_q8 q8 load_q8 bench_vdd 0 juram_bench_inverter
xload_q9 q9 load_q9 bench_vdd 0 juram_bench_inverter
xload_q10 q10 load_q10 bench_vdd 0 juram_bench_inverter
xload_q11 q11 load_q11 bench_vdd 0 juram_bench_inverter
xload_q12 q12 load_q12 bench_vdd 0 juram_bench_inverter
xload_q13 q13 load_q13 bench_vdd 0 juram_bench_inverter
xload_q14 q14 load_q14 bench_vdd 0 juram_bench_inverter
xload_q15 q15 load_q15 bench_vdd 0 juram_bench_inverter
xload_sq0 sq0 load_sq0 bench_vdd 0 juram_bench_inverter
xload_sq1 sq1 load_sq1 bench_vdd 0 juram_bench_inverter
xload_sq2 sq2 load_sq2 bench_vdd 0 juram_bench_inverter
xload_sq3 sq3 load_sq3 bench_vdd 0 juram_bench_inverter
xload_sq4 sq4 load_sq4 bench_vdd 0 juram_bench_inverter
xload_sq5 sq5 load_sq5 bench_vdd 0 juram_bench_inverter
xload_sq6 sq6 load_sq6 bench_vdd 0 juram_bench_inverter
xload_sq7 sq7 load_sq7 bench_vdd 0 juram_bench_inverter
xload_sq8 sq8 load_sq8 bench_vdd 0 juram_bench_inverter
xload_sq9 sq9 load_sq9 bench_vdd 0 juram_bench_inverter
xload_sq10 sq10 load_sq10 bench_vdd 0 juram_bench_inverter
xload_sq11 sq11 load_sq11 bench_vdd 0 juram_bench_inverter
xload_sq12 sq12 load_sq12 bench_vdd 0 juram_bench_inverter
xload_sq13 sq13 load_sq13 bench_vdd 0 juram_bench_inverter
xload_sq14 sq14 load_sq14 bench_vdd 0 juram_bench_inverter
xload_sq15 sq15 load_sq15 bench_vdd 0 juram_bench_inverter
cload_q0 q0 0 5f
cload_q1 q1 0 5f
cload_q2 q2 0 5f
cload_q3 q3 0 5f
cload_q4 q4 0 5f
cload_q5 q5 0 5f
cload_q6 q6 0 5f
cload_q7 q7 0 5f
cload_q8 q8 0 5f
cload_q9 q9 0 5f
cload_q10 q10 0 5f
cload_q11 q11 0 5f
cload_q12 q12 0 5f
cload_q13 q13 0 5f
cload_q14 q14 0 5f
cload_q15 q15 0 5f
cload_sq0 sq0 0 5f
cload_sq1 sq1 0 5f
cload_sq2 sq2 0 5f
cload_sq3 sq3 0 5f
cload_sq4 sq4 0 5f
cload_sq5 sq5 0 5f
cload_sq6 sq6 0 5f
cload_sq7 sq7 0 5f
cload_sq8 sq8 0 5f
cload_sq9 sq9 0 5f
cload_sq10 sq10 0 5f
cload_sq11 sq11 0 5f
cload_sq12 sq12 0 5f
cload_sq13 sq13 0 5f
cload_sq14 sq14 0 5f
cload_sq15 sq15 0 5f

* known state in every cell and output latch
* The cells hold the checkerboard and every output latch starts at 0; an operating point
* from zero would leave them metastable. The transient starts from an operating point
* held to these, not from uic, because a write driver's stack node would take far longer
* than the run to leak to its level.
.include tb/sleep_state.inc
.include tb/sleep_split_state.inc
.ic v(q0)=0 v(q1)=0 v(q2)=0 v(q3)=0 v(q4)=0 v(q5)=0 v(q6)=0 v(q7)=0
.ic v(q8)=0 v(q9)=0 v(q10)=0 v(q11)=0 v(q12)=0 v(q13)=0 v(q14)=0 v(q15)=0
.ic v(sq0)=0 v(sq1)=0 v(sq2)=0 v(sq3)=0 v(sq4)=0 v(sq5)=0 v(sq6)=0 v(sq7)=0
.ic v(sq8)=0 v(sq9)=0 v(sq10)=0 v(sq11)=0 v(sq12)=0 v(sq13)=0 v(sq14)=0 v(sq15)=0

.csparam supply = {vdd}

* KLU, because the default solver's gmin stepping stalled at tt on the extracted array
.options klu

.control
set num_threads=1
save i(vmacro) i(vbuffers) i(vdecoder) i(varray) i(vprecharge) i(vdrivers) i(vsense) i(vheader)
save i(vtap_buffers) i(vtap_decoder) i(vtap_drivers) i(vtap_sense)
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save q{$bit} sq{$bit}
end
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xmacro.xarray.q_{$r}_{$c} xmacro.xarray.qb_{$r}_{$c} xarray.q_{$r}_{$c} xarray.qb_{$r}_{$c}
  end
end
tran 1n 150n

* every cell of both copies must still hold the checkerboard
let weakest = supply
foreach r 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = abs(v(xmacro.xarray.q_{$r}_{$c}) - v(xmacro.xarray.qb_{$r}_{$c}))
    let held_end = held[length(held) - 1]
    if held_end lt weakest
      let weakest = held_end
    end
    let held = abs(v(xarray.q_{$r}_{$c}) - v(xarray.qb_{$r}_{$c}))
    let held_end = held[length(held) - 1]
    if held_end lt weakest
      let weakest = held_end
    end
  end
end
echo "weakest cell holds $&weakest V"
if weakest lt 0.9 * supply
  echo "a cell is not held, so no sleep figure"
  quit 1
end

* every output latch must sit at a rail, not between
let settled = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(q{$bit})[length(time) - 1]
  if (level gt 0.1 * supply) & (level lt 0.9 * supply)
    let settled = 0
  end
  let level = v(sq{$bit})[length(time) - 1]
  if (level gt 0.1 * supply) & (level lt 0.9 * supply)
    let settled = 0
  end
end
if settled eq 0
  echo "an output latch is between its states, so no sleep figure"
  quit 1
end

* supply currents over the last 50 ns, in nA
meas tran macro avg i(vmacro) from=100n to=150n
meas tran buffers avg i(vbuffers) from=100n to=150n
meas tran decoder avg i(vdecoder) from=100n to=150n
meas tran array avg i(varray) from=100n to=150n
meas tran precharge avg i(vprecharge) from=100n to=150n
meas tran drivers avg i(vdrivers) from=100n to=150n
meas tran sense avg i(vsense) from=100n to=150n
meas tran header avg i(vheader) from=100n to=150n
meas tran tap_buffers avg i(vtap_buffers) from=100n to=150n
meas tran tap_decoder avg i(vtap_decoder) from=100n to=150n
meas tran tap_drivers avg i(vtap_drivers) from=100n to=150n
meas tran tap_sense avg i(vtap_sense) from=100n to=150n
let gated_na = 1e9 * (tap_buffers + tap_decoder + tap_drivers + tap_sense)
let macro_na = -1e9 * macro
let buffers_na = 1e9 * (tap_buffers - buffers)
let decoder_na = 1e9 * (tap_decoder - decoder)
let array_na = -1e9 * array
let precharge_na = -1e9 * precharge
let drivers_na = 1e9 * (tap_drivers - drivers)
let sense_na = 1e9 * (tap_sense - sense)
let header_na = -1e9 * header - gated_na
let blocks_na = buffers_na + decoder_na + array_na + precharge_na + drivers_na + sense_na + header_na
let per_bit_pa = 1000 * macro_na / 256
echo "blocks_na = $&blocks_na"
* the split must add up to the macro, or a block is wired apart from juram_macro
if abs(blocks_na - macro_na) gt 0.01 * macro_na
  echo "the blocks draw $&blocks_na nA against $&macro_na nA for the macro"
  quit 1
end
echo "macro_na = $&macro_na"
echo "per_bit_pa = $&per_bit_pa"
echo "array_na = $&array_na"
echo "decoder_na = $&decoder_na"
echo "sense_na = $&sense_na"
echo "drivers_na = $&drivers_na"
echo "precharge_na = $&precharge_na"
echo "buffers_na = $&buffers_na"
echo "header_na = $&header_na"
echo "gated_na = $&gated_na"
.endc
