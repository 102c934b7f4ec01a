* JURAM 64-word retention current

* The macro as the sequencer leaves it in reset: slp high, precharge on, every other pin low.
* The operating point is the retention state itself. The array's source line settles over
* microseconds to milliseconds on leakage alone, so no transient of a practical length reaches it.
.include spice/juram64_macro.sp
.include tb/juram_bench_inverter.inc

vmacro vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* idle pins through bench inverters
* Each source is the inverse of its pin.
vhigh idle_high 0 {vdd}
vlow idle_low 0 0
xdrive_low idle_high pin_low bench_vdd 0 juram_bench_inverter
xdrive_high idle_low pin_high bench_vdd 0 juram_bench_inverter

* whole macro on one supply
xmacro vdd 0 pin_high pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15 juram64_macro

* the same blocks, wired as in juram64_macro, each on supplies of its own
* The split doubles the run, so it is built only where a row reads the current (split = 1).
.if (split == 1)
* Bitline leakage into the cells, write drivers and sense amplifiers flows through the
* precharge devices, so it is counted under precharge. The gated blocks draw from one gated
* rail through a tap each, and every clamp sinks into one ground of its own. The stages of
* a4 and a5 have a tap of their own, and their n-wells count with the gated blocks' wells.
varray vdd_array 0 {vdd}
vprecharge vdd_precharge 0 {vdd}
vheader vdd_header 0 {vdd}
vcontrol vdd_control 0 {vdd}
vwells vdd_wells 0 {vdd}
vclamps clamps 0 0
vtap_control vddp vddp_control 0
vtap_address vddp vddp_address 0
vtap_decoder vddp vddp_decoder 0
vtap_sense vddp vddp_sense 0
vtap_drivers vddp vddp_drivers 0
vsource vssa_array vssa 0

xbuffers pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low pin_low
+ pin_high hold hold_b
+ pc_b wl_en we se iso a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 slp slp_b vdd_control vddp_control 0 clamps juram_ctrlbuf
xa4 pin_low a4 vddp_address vdd_wells 0 juram_ctrlbuf_stage
xa5 pin_low a5 vddp_address vdd_wells 0 juram_ctrlbuf_stage
xheader vdd_header 0 vddp slp slp_b hold hold_b juram_pgate
xrailbias vssa 0 slp_b juram_railbias64
xdecoder a0 a1 a2 a3 a4 a5 wl_en hold
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
+ wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd_wells vddp_decoder 0 clamps juram_rowdec6
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
+ wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd_array vssa_array vdd_array 0 juram_array64
xpre0 bl0 blb0 pc_b vdd_precharge juram_precharge
xpre1 bl1 blb1 pc_b vdd_precharge juram_precharge
xpre2 bl2 blb2 pc_b vdd_precharge juram_precharge
xpre3 bl3 blb3 pc_b vdd_precharge juram_precharge
xpre4 bl4 blb4 pc_b vdd_precharge juram_precharge
xpre5 bl5 blb5 pc_b vdd_precharge juram_precharge
xpre6 bl6 blb6 pc_b vdd_precharge juram_precharge
xpre7 bl7 blb7 pc_b vdd_precharge juram_precharge
xpre8 bl8 blb8 pc_b vdd_precharge juram_precharge
xpre9 bl9 blb9 pc_b vdd_precharge juram_precharge
xpre10 bl10 blb10 pc_b vdd_precharge juram_precharge
xpre11 bl11 blb11 pc_b vdd_precharge juram_precharge
xpre12 bl12 blb12 pc_b vdd_precharge juram_precharge
xpre13 bl13 blb13 pc_b vdd_precharge juram_precharge
xpre14 bl14 blb14 pc_b vdd_precharge juram_precharge
xpre15 bl15 blb15 pc_b vdd_precharge juram_precharge
xwdrv0 bl0 blb0 d0 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv1 bl1 blb1 d1 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv2 bl2 blb2 d2 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv3 bl3 blb3 d3 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv4 bl4 blb4 d4 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv5 bl5 blb5 d5 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv6 bl6 blb6 d6 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv7 bl7 blb7 d7 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv8 bl8 blb8 d8 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv9 bl9 blb9 d9 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv10 bl10 blb10 d10 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv11 bl11 blb11 d11 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv12 bl12 blb12 d12 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv13 bl13 blb13 d13 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv14 bl14 blb14 d14 we vdd_wells vddp_drivers 0 juram_wdrv
xwdrv15 bl15 blb15 d15 we vdd_wells vddp_drivers 0 juram_wdrv
xsa0 bl0 blb0 se iso hold sq0 vdd_wells vddp_sense 0 clamps juram_sa
xsa1 bl1 blb1 se iso hold sq1 vdd_wells vddp_sense 0 clamps juram_sa
xsa2 bl2 blb2 se iso hold sq2 vdd_wells vddp_sense 0 clamps juram_sa
xsa3 bl3 blb3 se iso hold sq3 vdd_wells vddp_sense 0 clamps juram_sa
xsa4 bl4 blb4 se iso hold sq4 vdd_wells vddp_sense 0 clamps juram_sa
xsa5 bl5 blb5 se iso hold sq5 vdd_wells vddp_sense 0 clamps juram_sa
xsa6 bl6 blb6 se iso hold sq6 vdd_wells vddp_sense 0 clamps juram_sa
xsa7 bl7 blb7 se iso hold sq7 vdd_wells vddp_sense 0 clamps juram_sa
xsa8 bl8 blb8 se iso hold sq8 vdd_wells vddp_sense 0 clamps juram_sa
xsa9 bl9 blb9 se iso hold sq9 vdd_wells vddp_sense 0 clamps juram_sa
xsa10 bl10 blb10 se iso hold sq10 vdd_wells vddp_sense 0 clamps juram_sa
xsa11 bl11 blb11 se iso hold sq11 vdd_wells vddp_sense 0 clamps juram_sa
xsa12 bl12 blb12 se iso hold sq12 vdd_wells vddp_sense 0 clamps juram_sa
xsa13 bl13 blb13 se iso hold sq13 vdd_wells vddp_sense 0 clamps juram_sa
xsa14 bl14 blb14 se iso hold sq14 vdd_wells vddp_sense 0 clamps juram_sa
xsa15 bl15 blb15 se iso hold sq15 vdd_wells vddp_sense 0 clamps juram_sa
.endif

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
.if (split == 1)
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
.endif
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
.if (split == 1)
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
.endif

* guide the operating point to the held checkerboard
* A node set only starts the solution there, so the point found is the circuit's own. The hold
* latch and the rails need one too: without them Newton wandered off at ff in the 16-word bench,
* and the gmin stepping that followed lost the cells' states.
.include tb/retention64_state.inc
.nodeset v(pin_high)={vdd} v(pin_low)=0
.nodeset v(xmacro.vssa)=0.5 v(xmacro.vddp)=0 v(xmacro.iso_i)={vdd} v(xmacro.xpgate.vddp_b)={vdd}
.nodeset v(load_q0)={vdd} v(load_q1)={vdd} v(load_q2)={vdd} v(load_q3)={vdd} v(load_q4)={vdd} v(load_q5)={vdd} v(load_q6)={vdd} v(load_q7)={vdd}
.nodeset v(load_q8)={vdd} v(load_q9)={vdd} v(load_q10)={vdd} v(load_q11)={vdd} v(load_q12)={vdd} v(load_q13)={vdd} v(load_q14)={vdd} v(load_q15)={vdd}
.nodeset v(xmacro.hold)={vdd} v(xmacro.hold_b)=0 v(xmacro.slp_i)={vdd} v(xmacro.slp_b_i)=0
.nodeset v(xmacro.bl0)={vdd} v(xmacro.blb0)={vdd} v(xmacro.bl1)={vdd} v(xmacro.blb1)={vdd} v(xmacro.bl2)={vdd} v(xmacro.blb2)={vdd} v(xmacro.bl3)={vdd} v(xmacro.blb3)={vdd}
.nodeset v(xmacro.bl4)={vdd} v(xmacro.blb4)={vdd} v(xmacro.bl5)={vdd} v(xmacro.blb5)={vdd} v(xmacro.bl6)={vdd} v(xmacro.blb6)={vdd} v(xmacro.bl7)={vdd} v(xmacro.blb7)={vdd}
.nodeset v(xmacro.bl8)={vdd} v(xmacro.blb8)={vdd} v(xmacro.bl9)={vdd} v(xmacro.blb9)={vdd} v(xmacro.bl10)={vdd} v(xmacro.blb10)={vdd} v(xmacro.bl11)={vdd} v(xmacro.blb11)={vdd}
.nodeset v(xmacro.bl12)={vdd} v(xmacro.blb12)={vdd} v(xmacro.bl13)={vdd} v(xmacro.blb13)={vdd} v(xmacro.bl14)={vdd} v(xmacro.blb14)={vdd} v(xmacro.bl15)={vdd} v(xmacro.blb15)={vdd}
.if (split == 1)
.include tb/retention64_split_state.inc
.nodeset v(vssa)=0.5 v(vddp)=0 v(iso)={vdd} v(xheader.vddp_b)={vdd}
.nodeset v(load_sq0)={vdd} v(load_sq1)={vdd} v(load_sq2)={vdd} v(load_sq3)={vdd} v(load_sq4)={vdd} v(load_sq5)={vdd} v(load_sq6)={vdd} v(load_sq7)={vdd}
.nodeset v(load_sq8)={vdd} v(load_sq9)={vdd} v(load_sq10)={vdd} v(load_sq11)={vdd} v(load_sq12)={vdd} v(load_sq13)={vdd} v(load_sq14)={vdd} v(load_sq15)={vdd}
.nodeset v(hold)={vdd} v(hold_b)=0 v(slp)={vdd} v(slp_b)=0
.nodeset v(bl0)={vdd} v(blb0)={vdd} v(bl1)={vdd} v(blb1)={vdd} v(bl2)={vdd} v(blb2)={vdd} v(bl3)={vdd} v(blb3)={vdd}
.nodeset v(bl4)={vdd} v(blb4)={vdd} v(bl5)={vdd} v(blb5)={vdd} v(bl6)={vdd} v(blb6)={vdd} v(bl7)={vdd} v(blb7)={vdd}
.nodeset v(bl8)={vdd} v(blb8)={vdd} v(bl9)={vdd} v(blb9)={vdd} v(bl10)={vdd} v(blb10)={vdd} v(bl11)={vdd} v(blb11)={vdd}
.nodeset v(bl12)={vdd} v(blb12)={vdd} v(bl13)={vdd} v(blb13)={vdd} v(bl14)={vdd} v(blb14)={vdd} v(bl15)={vdd} v(blb15)={vdd}
.endif

.csparam supply = {vdd}
.csparam split = {split}

* KLU, and room for Newton to settle from the node sets
.options klu itl1=500

* The kit's models add no conductance of their own across an off device, so when cold the
* off periphery and the cells' low nodes carry femtoamps, and Newton did not converge from the
* node sets alone at -40 C and 1.32 V. The operating point is therefore taken in two steps of a
* temperature sweep, from a start where Newton converges to the corner's own temperature. The
* second step starts from the first, and is the operating point at the corner. Where gmin
* stepping had to take over, the cells came out of it flipped or between their states, so the
* next start is tried; any start that leaves every cell held gives the same operating point.
* No start equals a corner's temperature, so each sweep takes two steps.

.control
set num_threads=1

* save only what the checks and figures read
* Each vector that the checks read is looked up through the whole plot, and with every node of
* the extracted array saved the 2048 lookups of one check took longer than the operating point.
save vdd xmacro.vssa xmacro.vddp xmacro.hold vmacro#branch
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save q{$bit} xmacro.bl{$bit} xmacro.blb{$bit}
end
let row = 0
while row lt 64
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save xmacro.xarray.q_{$&row}_{$c} xmacro.xarray.qb_{$&row}_{$c}
  end
  let row = row + 1
end
if split eq 1
  save vssa hold varray#branch vprecharge#branch vheader#branch vcontrol#branch vwells#branch vclamps#branch vsource#branch
  save vtap_control#branch vtap_address#branch vtap_decoder#branch vtap_sense#branch vtap_drivers#branch
  foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    save sq{$bit}
  end
  let row = 0
  while row lt 64
    foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
      save xarray.q_{$&row}_{$c} xarray.qb_{$&row}_{$c}
    end
    let row = row + 1
  end
end

let held_all = 0
foreach start 86 50 0
  if held_all eq 0
    let step = $temp - $start
    dc temp $start $temp $&step
    let last = length(v(vdd)) - 1

    * every cell must hold the checkerboard across its own rails
    let cell_min = supply
    let row = 0
    while row lt 64
      foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let held = v(xmacro.xarray.q_{$&row}_{$c})[last] - v(xmacro.xarray.qb_{$&row}_{$c})[last]
        if ((row + $c) % 2) eq 1
          let held = 0 - held
        end
        if held lt cell_min
          let cell_min = held
        end
      end
      let row = row + 1
    end
    let rails = v(vdd)[last] - v(xmacro.vssa)[last]
    echo "from $start C the weakest cell holds $&cell_min V across rails of $&rails V"
    if cell_min gt 0.9 * rails
      let held_all = 1
    end
  end
end
if held_all eq 0
  echo "no start held every cell, so no retention figure"
  quit 1
end

* every output must be clamped low, and the hold latch set
let settled = 1
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(q{$bit})[last]
  if level gt 0.1 * supply
    let settled = 0
  end
end
if v(xmacro.hold)[last] lt 0.9 * supply
  let settled = 0
end
if settled eq 0
  echo "an output or the hold latch is off its rail, so no retention figure"
  quit 1
end

* rails and the lowest bitline
let vssa_mv = 1000 * v(xmacro.vssa)[last]
let vddp_mv = 1000 * v(xmacro.vddp)[last]
let cell_voltage_mv = 1000 * cell_min
let bitline_min = supply
foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(xmacro.bl{$c})[last]
  let level_b = v(xmacro.blb{$c})[last]
  if level lt bitline_min
    let bitline_min = level
  end
  if level_b lt bitline_min
    let bitline_min = level_b
  end
end
let bitline_min_mv = 1000 * bitline_min
let macro_na = -1e9 * i(vmacro)[last]
let current_per_bit_pa = 1000 * macro_na / 1024
echo "current_per_bit_pa = $&current_per_bit_pa"
echo "macro_na = $&macro_na"
echo "cell_voltage_mv = $&cell_voltage_mv"
echo "vssa_mv = $&vssa_mv"
echo "vddp_mv = $&vddp_mv"
echo "bitline_min_mv = $&bitline_min_mv"
if split eq 0
  rusage all
  quit 0
end

* the split copy must hold the same state
let row = 0
while row lt 64
  foreach c 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let held = v(xarray.q_{$&row}_{$c})[last] - v(xarray.qb_{$&row}_{$c})[last]
    if ((row + $c) % 2) eq 1
      let held = 0 - held
    end
    if held lt 0.9 * (v(vdd)[last] - v(vssa)[last])
      echo "cell $&row $c of the split copy does not hold its data"
      quit 1
    end
  end
  let row = row + 1
end
foreach bit 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let level = v(sq{$bit})[last]
  if level gt 0.1 * supply
    echo "output $bit of the split copy is not clamped low"
    quit 1
  end
end
if v(hold)[last] lt 0.9 * supply
  echo "the hold latch of the split copy is not set"
  quit 1
end

* supply currents by block, in nA
let array_na = -1e9 * i(varray)[last]
let precharge_na = -1e9 * i(vprecharge)[last]
let header_na = -1e9 * i(vheader)[last]
let control_na = -1e9 * i(vcontrol)[last]
let wells_na = -1e9 * i(vwells)[last]
let clamps_na = 1e9 * i(vclamps)[last]
let source_na = 1e9 * i(vsource)[last]
let gated_na = 1e9 * (i(vtap_control)[last] + i(vtap_address)[last] + i(vtap_decoder)[last] + i(vtap_sense)[last] + i(vtap_drivers)[last])
let blocks_na = array_na + precharge_na + header_na + control_na + wells_na

* the split must add up to the macro, or a block is wired apart from juram64_macro
if abs(blocks_na - macro_na) gt 0.01 * macro_na
  echo "the blocks draw $&blocks_na nA against $&macro_na nA for the macro"
  quit 1
end
echo "array_na = $&array_na"
echo "source_na = $&source_na"
echo "precharge_na = $&precharge_na"
echo "header_na = $&header_na"
echo "control_na = $&control_na"
echo "wells_na = $&wells_na"
echo "clamps_na = $&clamps_na"
echo "gated_na = $&gated_na"
rusage all
.endc
