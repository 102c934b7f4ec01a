* JURAM 64-row decoder

.param step=5n edge=100p
.param enrise=1.25n enfall=3.75n

* The maximum step of 100 ps needs the tighter tolerance to keep the delay within a few ps.
* trtol=20 cut the run at ss by 29% and moved the delay by 1.6 ps.
.option reltol=1e-4 trtol=20

.include spice/juram_ctrlbuf.sp
.include tb/juram_bench_inverter.inc

vdd vdd 0 {vdd}

* count through the addresses, wl_en pulsed in each
vs0 s0 0 pulse({vdd} 0 {1*step} {edge} {edge} {1*step-edge} {2*step})
vs1 s1 0 pulse({vdd} 0 {2*step} {edge} {edge} {2*step-edge} {4*step})
vs2 s2 0 pulse({vdd} 0 {4*step} {edge} {edge} {4*step-edge} {8*step})
vs3 s3 0 pulse({vdd} 0 {8*step} {edge} {edge} {8*step-edge} {16*step})
vs4 s4 0 pulse({vdd} 0 {16*step} {edge} {edge} {16*step-edge} {32*step})
vs5 s5 0 pulse({vdd} 0 {32*step} {edge} {edge} {32*step-edge} {64*step})
vse se 0 pulse({vdd} 0 {enrise} {edge} {edge} {enfall-enrise-edge} {step})

* drive the pins, then buffer them as the macro does
* Each source passes three inverters, so the sources are inverted. The buffers are those of
* juram_ctrlbuf, wl_en at its own sizes, so the wl_en edge is the one that the macro gives the
* eight NAND4 inputs that it drives.
xpin0 s0 a0_pin vdd 0 juram_bench_inverter
xpin1 s1 a1_pin vdd 0 juram_bench_inverter
xpin2 s2 a2_pin vdd 0 juram_bench_inverter
xpin3 s3 a3_pin vdd 0 juram_bench_inverter
xpin4 s4 a4_pin vdd 0 juram_bench_inverter
xpin5 s5 a5_pin vdd 0 juram_bench_inverter
xpine se wl_en_pin vdd 0 juram_bench_inverter
xbuf0 a0_pin a0 vdd vdd 0 juram_ctrlbuf_stage
xbuf1 a1_pin a1 vdd vdd 0 juram_ctrlbuf_stage
xbuf2 a2_pin a2 vdd vdd 0 juram_ctrlbuf_stage
xbuf3 a3_pin a3 vdd vdd 0 juram_ctrlbuf_stage
xbuf4 a4_pin a4 vdd vdd 0 juram_ctrlbuf_stage
xbuf5 a5_pin a5 vdd vdd 0 juram_ctrlbuf_stage
xbufe wl_en_pin wl_en vdd vdd 0 juram_ctrlbuf_stage wn1=0.3u wp1=0.6u wn2=0.8u wp2=1.6u

* run the decoder awake
* The header is on while awake, so the gated rail vddp is taken straight from the supply. hold
* is low, which leaves the word-line clamps off with their drains still loading the lines.
xdecoder a0 a1 a2 a3 a4 a5 wl_en 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14
+ wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33
+ wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52
+ wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vdd 0 0 juram_rowdec6

* load the word lines
* Each line carries 32 access gates of 0.2/0.13 um at about 0.25 fF, taken as gate charge over
* 1.2 V at tt, and the 20 fF of wire that the extracted array puts on it, so 28 fF in all.
cwl0  wl0   0 28f
cwl1  wl1   0 28f
cwl2  wl2   0 28f
cwl3  wl3   0 28f
cwl4  wl4   0 28f
cwl5  wl5   0 28f
cwl6  wl6   0 28f
cwl7  wl7   0 28f
cwl8  wl8   0 28f
cwl9  wl9   0 28f
cwl10 wl10  0 28f
cwl11 wl11  0 28f
cwl12 wl12  0 28f
cwl13 wl13  0 28f
cwl14 wl14  0 28f
cwl15 wl15  0 28f
cwl16 wl16  0 28f
cwl17 wl17  0 28f
cwl18 wl18  0 28f
cwl19 wl19  0 28f
cwl20 wl20  0 28f
cwl21 wl21  0 28f
cwl22 wl22  0 28f
cwl23 wl23  0 28f
cwl24 wl24  0 28f
cwl25 wl25  0 28f
cwl26 wl26  0 28f
cwl27 wl27  0 28f
cwl28 wl28  0 28f
cwl29 wl29  0 28f
cwl30 wl30  0 28f
cwl31 wl31  0 28f
cwl32 wl32  0 28f
cwl33 wl33  0 28f
cwl34 wl34  0 28f
cwl35 wl35  0 28f
cwl36 wl36  0 28f
cwl37 wl37  0 28f
cwl38 wl38  0 28f
cwl39 wl39  0 28f
cwl40 wl40  0 28f
cwl41 wl41  0 28f
cwl42 wl42  0 28f
cwl43 wl43  0 28f
cwl44 wl44  0 28f
cwl45 wl45  0 28f
cwl46 wl46  0 28f
cwl47 wl47  0 28f
cwl48 wl48  0 28f
cwl49 wl49  0 28f
cwl50 wl50  0 28f
cwl51 wl51  0 28f
cwl52 wl52  0 28f
cwl53 wl53  0 28f
cwl54 wl54  0 28f
cwl55 wl55  0 28f
cwl56 wl56  0 28f
cwl57 wl57  0 28f
cwl58 wl58  0 28f
cwl59 wl59  0 28f
cwl60 wl60  0 28f
cwl61 wl61  0 28f
cwl62 wl62  0 28f
cwl63 wl63  0 28f

.control
set num_threads=1
save vdd wl_en
save wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
save wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
save wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
save wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
tran 10p 320n 0 100p

* stop unless the transient finished
let finished = time[length(time)-1] gt 319.9e-9
if finished eq 0
  echo "transient stopped early"
  quit 1
end
let supply = v(vdd)[0]
let half = 0.5*supply

* measure wl_en to word-line delay
* Each result starts at -1, since a failed meas keeps its last value.
let worst = 0
let measured = 1
let address = 0
while address lt 64
  set row = $&address
  let start = address*5e-9 + 1e-9
  let enable_time = -1
  let line_time = -1
  meas tran enable_time when v(wl_en)=$&half rise=1 td=$&start > /dev/null
  meas tran line_time when v(wl$row)=$&half rise=1 td=$&start > /dev/null
  if enable_time lt 0
    let measured = 0
  end
  if line_time lt 0
    let measured = 0
  end
  let delay = line_time - enable_time
  if delay gt worst
    let worst = delay
  end
  let address = address + 1
end
if measured eq 1
  let delay_ns = worst*1e9
  echo "wl_delay_ns = $&delay_ns"
end

* count lines off their expected level
* Samples are 10 ps apart. At each 5 ns address, wl_en is low from 0.25 to 1.25 ns, where every
* line must stay low, and high from 1.25 to 3.75 ns, where only word line N of address N may rise
* and must be high from 2.5 ns on. Crossed predecode lines still raise one line an address, so
* the line that rises is checked against the address, not only counted.
linearize vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63
let supply = v(vdd)[0]
let high_level = 0.9*supply
let low_level = 0.1*supply
let wrong = 0
let address = 0
while address lt 64
  let base = address*500
  let line = 0
  while line lt 64
    set row = $&line
    let idle_peak = vecmax(v(wl$row)[base+25,base+125])
    if idle_peak gt low_level
      let wrong = wrong + 1
    end
    if line eq address
      let selected_low = vecmin(v(wl$row)[base+250,base+375])
      if selected_low lt high_level
        let wrong = wrong + 1
      end
    else
      let active_peak = vecmax(v(wl$row)[base+125,base+375])
      if active_peak gt low_level
        let wrong = wrong + 1
      end
    end
    let line = line + 1
  end
  let address = address + 1
end
echo "wrong_lines = $&wrong"
.endc

.end
