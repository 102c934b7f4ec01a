* JURAM row decoder

.param step=5n edge=100p
.param enrise=1.25n enfall=3.75n

* The maximum step of 100 ps needs the tighter tolerance to keep the delay within a few ps.
.option reltol=1e-4

vdd vdd 0 {vdd}

* count through the addresses, wl_en pulsed in each
* The sources are inverted, since each passes through an inverter.
vs0 s0 0 pulse({vdd} 0 {1*step} {edge} {edge} {1*step-edge} {2*step})
vs1 s1 0 pulse({vdd} 0 {2*step} {edge} {edge} {2*step-edge} {4*step})
vs2 s2 0 pulse({vdd} 0 {4*step} {edge} {edge} {4*step-edge} {8*step})
vs3 s3 0 pulse({vdd} 0 {8*step} {edge} {edge} {8*step-edge} {16*step})
vse se 0 pulse({vdd} 0 {enrise} {edge} {edge} {enfall-enrise-edge} {step})

* drive the inputs
xp0 a0    s0 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn0 a0    s0 0   0   sg13_lv_nmos w=0.3u l=0.13u
xp1 a1    s1 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn1 a1    s1 0   0   sg13_lv_nmos w=0.3u l=0.13u
xp2 a2    s2 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn2 a2    s2 0   0   sg13_lv_nmos w=0.3u l=0.13u
xp3 a3    s3 vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xn3 a3    s3 0   0   sg13_lv_nmos w=0.3u l=0.13u
xpe wl_en se vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xne wl_en se 0   0   sg13_lv_nmos w=0.3u l=0.13u

* run the decoder awake
* The header is on while awake, so the gated rail vddp is taken straight from the supply. hold
* is low, which leaves the word-line clamps off with their drains still loading the lines.
xdecoder a0 a1 a2 a3 wl_en 0 wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ vdd vdd 0 0 juram_rowdec

* load the word lines
* Each line carries 32 access gates of 0.2/0.13 um at about 0.25 fF, taken as gate charge over
* 1.2 V at tt, and the 20 fF of wire that the extracted array puts on it, so 28 fF in all.
cwl0  wl0  0 28f
cwl1  wl1  0 28f
cwl2  wl2  0 28f
cwl3  wl3  0 28f
cwl4  wl4  0 28f
cwl5  wl5  0 28f
cwl6  wl6  0 28f
cwl7  wl7  0 28f
cwl8  wl8  0 28f
cwl9  wl9  0 28f
cwl10 wl10 0 28f
cwl11 wl11 0 28f
cwl12 wl12 0 28f
cwl13 wl13 0 28f
cwl14 wl14 0 28f
cwl15 wl15 0 28f

.control
set num_threads=1
save vdd wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
tran 10p 80n 0 100p

* stop unless the transient finished
let finished = time[length(time)-1] gt 79.9e-9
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
while address lt 16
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
* line must stay low, and high from 1.25 to 3.75 ns, where only the addressed line may rise and
* must be high from 2.5 ns on.
linearize vdd wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
let supply = v(vdd)[0]
let high_level = 0.9*supply
let low_level = 0.1*supply
let wrong = 0
let address = 0
while address lt 16
  let base = address*500
  let line = 0
  while line lt 16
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
