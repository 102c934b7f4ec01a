* JURAM sense amplifier offset and column split

.param column=0
.csparam supply={vdd}

.subckt sense_inverter in out vdd vss wp=0.3u wn=0.15u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

* isolation gate, the control buffer's NAND of se's first stage and hold_b
* In the macro iso rises 22 ps after se at ss. Here the NAND is sized against the bench's se
* inverter: iso rises 24 ps after se at ss, as in the macro.
.subckt sense_isolation se_b hold_b iso vdd vss
xp1 iso se_b   vdd  vdd sg13_lv_pmos w=4u l=0.13u
xp2 iso hold_b vdd  vdd sg13_lv_pmos w=1u l=0.13u
xn1 iso se_b   niso vss sg13_lv_nmos w=2u l=0.13u
xn2 niso hold_b vss vss sg13_lv_nmos w=2u l=0.13u
.ends

vdd vdd 0 {vdd}

* offset stage, loaded only for the offset runs
* Only one bitline falls, as in a read: the control section sets how far each source falls
* after 0.2 ns as the gain of its controlled source. A gain keeps the full precision of the
* search, where a number written into a source's text keeps only six digits.
.if (column == 0)
vfall fall_shape 0 pwl(0 0 0.2n 0 0.3n 1)
efall_bl  vdd source_bl  fall_shape 0 0
efall_blb vdd source_blb fall_shape 0 0
rsource_bl  source_bl  bl_offset  10k
rsource_blb source_blb blb_offset 10k
cbl_offset  bl_offset  0 30f
cblb_offset blb_offset 0 30f

* se through a driver, other amplifiers as load
vse_b_offset se_b_offset 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xse_offset se_b_offset se_offset vdd 0 sense_inverter wp=2u wn=1u
cse_offset se_offset 0 20f

* iso from the same first stage, the other amplifiers' isolation gates as load
* The awake header holds the gated rail at the supply and hold low, so vddp is tied to vdd.
xiso_offset se_b_offset vdd iso_offset vdd 0 sense_isolation
xiso_load_offset vdd iso_offset vdd vdd sg13_lv_pmos w=9u l=0.5u   ;* 15 amplifiers, two 0.3/0.5 um gates each
ciso_offset iso_offset 0 8f

xsa_offset bl_offset blb_offset se_offset iso_offset 0 q_offset vdd vdd 0 0 juram_sa
xload_offset q_offset load_offset vdd 0 sense_inverter
cq_offset q_offset 0 5f

.ic v(q_offset)=0 v(xsa_offset.qb)={vdd}
.endif

* column, loaded only for its own run
* The two stages are never simulated together, because with the column loaded every offset run
* takes about 2.5 times as long. The lines of a stage left out still take their mismatch draws,
* so both stages keep the draws they would have with everything loaded.
.if (column == 1)

* column drivers
* Cycles start at 1, 11, 21 and 31 ns: read 0, write 1, read 1, write 0. Precharge is off for the
* first 5 ns of a cycle, the word line is on from 1.25 to 3.75 ns, se from 3.75 to 6.25 ns in reads
* and we with the word line in writes. Each source carries the inverse of its line.
vpc_in pc_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd}
+ 21n {vdd} 21.1n 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0 36n 0 36.1n {vdd})
vwl_in wl_in 0 pwl(0 {vdd} 2.25n {vdd} 2.35n 0 4.75n 0 4.85n {vdd} 12.25n {vdd} 12.35n 0 14.75n 0
+ 14.85n {vdd} 22.25n {vdd} 22.35n 0 24.75n 0 24.85n {vdd} 32.25n {vdd} 32.35n 0 34.75n 0 34.85n {vdd})
vse_in se_in 0 pwl(0 {vdd} 4.75n {vdd} 4.85n 0 7.25n 0 7.35n {vdd} 24.75n {vdd} 24.85n 0 27.25n 0
+ 27.35n {vdd})
vwe_in we_in 0 pwl(0 {vdd} 12.25n {vdd} 12.35n 0 14.75n 0 14.85n {vdd} 32.25n {vdd} 32.35n 0
+ 34.75n 0 34.85n {vdd})
vd_in d_in 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd})

xpc_driver pc_in pc_b vdd 0 sense_inverter wp=2u wn=1u
xwl_driver wl_in wl vdd 0 sense_inverter wp=1u wn=0.5u
xse_driver se_in se vdd 0 sense_inverter wp=2u wn=1u
xiso_driver se_in vdd iso vdd 0 sense_isolation
xwe_driver we_in we vdd 0 sense_inverter wp=1u wn=0.5u
xd_driver d_in d vdd 0 sense_inverter

* other columns on the shared lines
cpc_b pc_b 0 40f
cwl wl 0 20f
cse se 0 20f
cwe we 0 20f
xiso_load vdd iso vdd vdd sg13_lv_pmos w=9u l=0.5u   ;* 15 amplifiers, two 0.3/0.5 um gates each
ciso iso 0 8f

* column, cell 0 read
xcell0 bl blb wl cq0 cqb0 vdd 0 vdd 0 juram_bitcell
xcell1 bl blb 0 cq1 cqb1 vdd 0 vdd 0 juram_bitcell
xcell2 bl blb 0 cq2 cqb2 vdd 0 vdd 0 juram_bitcell
xcell3 bl blb 0 cq3 cqb3 vdd 0 vdd 0 juram_bitcell
xcell4 bl blb 0 cq4 cqb4 vdd 0 vdd 0 juram_bitcell
xcell5 bl blb 0 cq5 cqb5 vdd 0 vdd 0 juram_bitcell
xcell6 bl blb 0 cq6 cqb6 vdd 0 vdd 0 juram_bitcell
xcell7 bl blb 0 cq7 cqb7 vdd 0 vdd 0 juram_bitcell
xcell8 bl blb 0 cq8 cqb8 vdd 0 vdd 0 juram_bitcell
xcell9 bl blb 0 cq9 cqb9 vdd 0 vdd 0 juram_bitcell
xcell10 bl blb 0 cq10 cqb10 vdd 0 vdd 0 juram_bitcell
xcell11 bl blb 0 cq11 cqb11 vdd 0 vdd 0 juram_bitcell
xcell12 bl blb 0 cq12 cqb12 vdd 0 vdd 0 juram_bitcell
xcell13 bl blb 0 cq13 cqb13 vdd 0 vdd 0 juram_bitcell
xcell14 bl blb 0 cq14 cqb14 vdd 0 vdd 0 juram_bitcell
xcell15 bl blb 0 cq15 cqb15 vdd 0 vdd 0 juram_bitcell

* bitline wire, about 30 fF with the junctions
cbl bl 0 28f
cblb blb 0 28f

xprecharge bl blb pc_b vdd juram_precharge
xwdrv bl blb d we vdd vdd 0 juram_wdrv
xsa bl blb se iso 0 q vdd vdd 0 0 juram_sa
xload q load vdd 0 sense_inverter
cq q 0 5f

* start states
* Cell 0 holds 0 and q starts at 1, so the first read must move q. The idle cells hold 1, so
* their access leakage pulls on blb, against the first read.
.ic v(q)={vdd} v(xsa.qb)=0 v(cq0)=0 v(cqb0)={vdd}
.ic v(cq1)={vdd} v(cqb1)=0 v(cq2)={vdd} v(cqb2)=0 v(cq3)={vdd} v(cqb3)=0 v(cq4)={vdd} v(cqb4)=0
.ic v(cq5)={vdd} v(cqb5)=0 v(cq6)={vdd} v(cqb6)=0 v(cq7)={vdd} v(cqb7)=0 v(cq8)={vdd} v(cqb8)=0
.ic v(cq9)={vdd} v(cqb9)=0 v(cq10)={vdd} v(cqb10)=0 v(cq11)={vdd} v(cqb11)=0
.ic v(cq12)={vdd} v(cqb12)=0 v(cq13)={vdd} v(cqb13)=0 v(cq14)={vdd} v(cqb14)=0
.ic v(cq15)={vdd} v(cqb15)=0

.endif

.control
set num_threads=1
save q_offset xsa_offset.sense xsa_offset.senseb

* make the loop and result vectors before the first run, so that they outlive its plot
let high = 0.9*supply
let low = 0.1*supply
let half = supply/2
let limit = 0.08
let resolution = 80e-6
let guard = 20e-6
let regeneration = 165e-12
let origin = 3.08e-9
let offset_ok = 1
let searching = 1
let trial = 0
let input = 0
let low_input = -limit
let high_input = limit
let low_seen = 0
let high_seen = 0
let bl_fall = 0
let blb_fall = 0
let last = 0
let q_end = 0
let sense_end = 0
let senseb_end = 0
let decided = -1
let previous_decided = -1
let streak = 0
let t_part = -1
let part_time = 0
let distance = 0
let previous_distance = 0
let previous_input = 0
let estimate = 0
let side = 0
let spacing = 0
let offset = 0
let column_ok = 1
let split = 0

* search the input offset
* The offset is the bl - blb difference at which q turns, positive when q needs bl above blb.
* Each trial must decide by 6 ns, 2.85 ns after se. The time at which its sense nodes part gives
* a signed distance to the offset, which grows as exp(-t/165 ps) in this latch from 0.1 to 70 mV,
* so a secant through the last two trials lands close to the offset. The next trial goes past
* that estimate by a quarter of the step and at least 20 uV, never onto it, because a latch
* started within about 1 uV of its offset may not decide in time. Trials then alternate sides
* and end on a bracket of at most 80 uV. After four trials on one side the search tries the far
* end of the bracket and then bisects.
while searching
  let bl_fall = (input lt 0)*(-input)
  let blb_fall = (input gt 0)*input
  alter efall_bl gain = bl_fall
  alter efall_blb gain = blb_fall
  tran 10p 6n
  let last = length(time) - 1
  if time[last] lt 5.99e-9
    let offset_ok = 0
  end
  let q_end = v(q_offset)[last]
  let sense_end = v(xsa_offset.sense)[last]
  let senseb_end = v(xsa_offset.senseb)[last]
  let decided = -1
  if (q_end gt high) & (sense_end gt senseb_end)
    let decided = 1
  end
  if (q_end lt low) & (sense_end lt senseb_end)
    let decided = 0
  end

  * time the parting of the sense nodes
  let t_part = -1
  if decided ge 0
    let part = abs(v(xsa_offset.sense) - v(xsa_offset.senseb))
    meas tran t_part when part=$&half rise=1
  end
  let part_time = t_part
  echo "offset trial $&trial input $&input q $&decided parted $&part_time"
  if (decided lt 0) | (part_time lt 0)
    let offset_ok = 0
  end

  * fail an offset beyond the bracket
  if (decided = 0) & (input ge limit)
    let offset_ok = 0
  end
  if (decided = 1) & (input le -limit)
    let offset_ok = 0
  end

  * narrow the bracket
  if decided = 1
    let high_input = input
    let high_seen = 1
  else
    let low_input = input
    let low_seen = 1
  end
  if low_seen & high_seen & (high_input - low_input le resolution)
    let searching = 0
  end
  if offset_ok = 0
    let searching = 0
  end

  if searching
    * estimate the offset
    let distance = (2*decided - 1)*exp((origin - part_time)/regeneration)
    let estimate = input - distance
    if (trial gt 0) & (abs(distance - previous_distance) gt 1e-12)
      let estimate = input - distance*(input - previous_input)/(distance - previous_distance)
    end
    if decided = previous_decided
      let streak = streak + 1
    else
      let streak = 1
    end
    let previous_input = input
    let previous_distance = distance
    let previous_decided = decided

    * place the next trial
    let spacing = 0.25*abs(estimate - input)
    if spacing lt guard
      let spacing = guard
    end
    let side = 1 - 2*decided
    let input = estimate + side*spacing
    if input gt limit
      let input = limit
    end
    if input lt -limit
      let input = -limit
    end
    if (low_seen & (input le low_input)) | (high_seen & (input ge high_input))
      let input = estimate - side*spacing
    end
    if (low_seen & (input le low_input)) | (high_seen & (input ge high_input)) | (streak ge 4)
      let input = (low_input + high_input)/2
    end
    if (streak ge 4) & (low_seen = 0)
      let input = -limit
    end
    if (streak ge 4) & (high_seen = 0)
      let input = limit
    end
  end
  let trial = trial + 1
  if searching & (trial ge 40)
    echo "offset search stopped after $&trial trials"
    let offset_ok = 0
    let searching = 0
  end
end
let offset = 500*(low_input + high_input)

* run the column
* Steps of up to 100 ps move the split by under 0.2 mV against 20 ps. The offset runs keep 10 ps,
* because a longer step there moves the offset by tens of microvolts. The column integrates by
* gear: with the trapezoidal rule, ss sample 118 stopped with a timestep too small as se rose.
alterparam column = 1
reset
save bl blb se q cq0
option method=gear
tran 20p 41n 0 100p
let last = length(time) - 1
if time[last] lt 40.99e-9
  let column_ok = 0
end

* split at se, both reads
let se_read0 = -1
let se_read1 = -1
meas tran se_read0 when v(se)=$&half rise=1
meas tran se_read1 when v(se)=$&half rise=2
if (se_read0 lt 0) | (se_read1 lt 0)
  let column_ok = 0
end
let bl_read0 = -1
let blb_read0 = -1
let bl_read1 = -1
let blb_read1 = -1
if column_ok = 1
  meas tran bl_read0 find v(bl) at=$&se_read0
  meas tran blb_read0 find v(blb) at=$&se_read0
  meas tran bl_read1 find v(bl) at=$&se_read1
  meas tran blb_read1 find v(blb) at=$&se_read1
end
if (bl_read0 lt -0.5) | (blb_read0 lt -0.5) | (bl_read1 lt -0.5) | (blb_read1 lt -0.5)
  let column_ok = 0
end
let split_read0 = blb_read0 - bl_read0
let split_read1 = bl_read1 - blb_read1
if (split_read0 le 0) | (split_read1 le 0)
  let column_ok = 0
end

* check that q moves only while se is high
let se_fall0 = -1
let se_fall1 = -1
let q_idle = -1
let q_hold0 = -1
let q_hold1 = -1
let cell_written1 = -1
let cell_written0 = -1
if column_ok = 1
  meas tran se_fall0 when v(se)=$&half fall=1
  meas tran se_fall1 when v(se)=$&half fall=2
end
if (se_fall0 lt 0) | (se_fall1 lt 0)
  let column_ok = 0
end
if column_ok = 1
  meas tran q_idle min v(q) from=0 to=$&se_read0
  meas tran q_hold0 max v(q) from=$&se_fall0 to=$&se_read1
  meas tran q_hold1 min v(q) from=$&se_fall1 to=41n
  meas tran cell_written1 find v(cq0) at=20.5n
  meas tran cell_written0 find v(cq0) at=40.5n
end
if (q_idle lt high) | (q_hold0 gt low) | (q_hold0 lt -0.5) | (q_hold1 lt high)
  let column_ok = 0
end
if (cell_written1 lt high) | (cell_written0 gt low) | (cell_written0 lt -0.5)
  let column_ok = 0
end
echo "column q before the first read $&q_idle, after each read and through the next write $&q_hold0 $&q_hold1"
echo "column cell after write $&cell_written1 $&cell_written0, splits $&split_read0 $&split_read1"
let split = 1000*min(split_read0, split_read1)

if offset_ok = 1
  echo "offset_mv = $&offset"
end
if column_ok = 1
  echo "split_mv = $&split"
end
.endc
.end
