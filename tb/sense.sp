* JURAM sense amplifier offset and column split

.param dv=0 column_start=100n

.subckt sense_inverter in out vdd vss wp=0.3u wn=0.15u
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u
.ends

vdd vdd 0 {vdd}

* offset stage
* Only one bitline falls, as in a read: dv > 0 lowers blb, dv < 0 lowers bl.
vsource_bl  source_bl  0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd-max(-dv,0)})
vsource_blb source_blb 0 pwl(0 {vdd} 0.2n {vdd} 0.3n {vdd-max(dv,0)})
rsource_bl  source_bl  bl_offset  10k
rsource_blb source_blb blb_offset 10k
cbl_offset  bl_offset  0 30f
cblb_offset blb_offset 0 30f

* se through a driver, other amplifiers as load
vse_b_offset se_b_offset 0 pwl(0 {vdd} 3n {vdd} 3.1n 0)
xse_offset se_b_offset se_offset vdd 0 sense_inverter wp=2u wn=1u
cse_offset se_offset 0 20f

xsa_offset bl_offset blb_offset se_offset q_offset vdd 0 juram_sa
xload_offset q_offset load_offset vdd 0 sense_inverter
cq_offset q_offset 0 5f

* column drivers
* Cycles start at 1, 11, 21 and 31 ns: read 0, write 1, read 1, write 0. Precharge is off for the
* first 5 ns of a cycle, the word line is on from 1.25 to 3.75 ns, se from 3.75 to 6.25 ns in reads
* and we with the word line in writes. Each source carries the inverse of its line. The column
* stays idle during the offset runs, which set column_start past their end.
vpc_in pc_in 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 6n 0 6.1n {vdd} 11n {vdd} 11.1n 0 16n 0 16.1n {vdd}
+ 21n {vdd} 21.1n 0 26n 0 26.1n {vdd} 31n {vdd} 31.1n 0 36n 0 36.1n {vdd}) td={column_start}
vwl_in wl_in 0 pwl(0 {vdd} 2.25n {vdd} 2.35n 0 4.75n 0 4.85n {vdd} 12.25n {vdd} 12.35n 0 14.75n 0
+ 14.85n {vdd} 22.25n {vdd} 22.35n 0 24.75n 0 24.85n {vdd} 32.25n {vdd} 32.35n 0 34.75n 0 34.85n {vdd}) td={column_start}
vse_in se_in 0 pwl(0 {vdd} 4.75n {vdd} 4.85n 0 7.25n 0 7.35n {vdd} 24.75n {vdd} 24.85n 0 27.25n 0
+ 27.35n {vdd}) td={column_start}
vwe_in we_in 0 pwl(0 {vdd} 12.25n {vdd} 12.35n 0 14.75n 0 14.85n {vdd} 32.25n {vdd} 32.35n 0
+ 34.75n 0 34.85n {vdd}) td={column_start}
vd_in d_in 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 31n 0 31.1n {vdd}) td={column_start}

xpc_driver pc_in pc_b vdd 0 sense_inverter wp=2u wn=1u
xwl_driver wl_in wl vdd 0 sense_inverter wp=1u wn=0.5u
xse_driver se_in se vdd 0 sense_inverter wp=2u wn=1u
xwe_driver we_in we vdd 0 sense_inverter wp=1u wn=0.5u
xd_driver d_in d vdd 0 sense_inverter

* other columns on the shared lines
cpc_b pc_b 0 40f
cwl wl 0 20f
cse se 0 20f
cwe we 0 20f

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
xwdrv bl blb d we vdd 0 juram_wdrv
xsa bl blb se q vdd 0 juram_sa
xload q load vdd 0 sense_inverter
cq q 0 5f

* start states
* Cell 0 holds 0 and q starts at 1, so the first read must move q. The idle cells hold 1, so
* their access leakage pulls on blb, against the first read.
.ic v(q_offset)=0 v(xsa_offset.qb)={vdd}
.ic v(q)={vdd} v(xsa.qb)=0 v(cq0)=0 v(cqb0)={vdd}
.ic v(cq1)={vdd} v(cqb1)=0 v(cq2)={vdd} v(cqb2)=0 v(cq3)={vdd} v(cqb3)=0 v(cq4)={vdd} v(cqb4)=0
.ic v(cq5)={vdd} v(cqb5)=0 v(cq6)={vdd} v(cqb6)=0 v(cq7)={vdd} v(cqb7)=0 v(cq8)={vdd} v(cqb8)=0
.ic v(cq9)={vdd} v(cqb9)=0 v(cq10)={vdd} v(cqb10)=0 v(cq11)={vdd} v(cqb11)=0
.ic v(cq12)={vdd} v(cqb12)=0 v(cq13)={vdd} v(cqb13)=0 v(cq14)={vdd} v(cqb14)=0
.ic v(cq15)={vdd} v(cqb15)=0

.control
set num_threads=1
save vdd bl blb se q cq0 q_offset xsa_offset.sense xsa_offset.senseb

* make the loop and result vectors before the first run, so that they outlive its plot
let supply = 0
let half = 0
let high = 0
let low = 0
let last = 0
let offset_ok = 1
let step = 0
let input = 0
let low_input = -0.08
let high_input = 0.08
let q_end = 0
let sense_end = 0
let senseb_end = 0
let decided = -1
let offset = 0
let column_ok = 1
let split = 0

* bisect the input offset
* The offset is the bl - blb difference at which q turns, positive when q needs bl above blb.
while step < 12
  if step = 0
    let input = low_input
  else
    if step = 1
      let input = high_input
    else
      let input = (low_input + high_input)/2
    end
  end
  alterparam dv = $&input
  reset
  tran 10p 6n
  let last = length(time) - 1
  let supply = v(vdd)[0]
  let high = 0.9*supply
  let low = 0.1*supply
  if time[last] < 5.99e-9
    let offset_ok = 0
  end
  let q_end = v(q_offset)[last]
  let sense_end = v(xsa_offset.sense)[last]
  let senseb_end = v(xsa_offset.senseb)[last]
  let decided = -1
  if (q_end > high) & (sense_end > senseb_end)
    let decided = 1
  end
  if (q_end < low) & (sense_end < senseb_end)
    let decided = 0
  end
  echo "offset step $&step input $&input q $&decided"
  if decided < 0
    let offset_ok = 0
  end
  if (step = 0) & (decided = 1)
    let offset_ok = 0
  end
  if (step = 1) & (decided = 0)
    let offset_ok = 0
  end
  if step > 1
    if decided = 1
      let high_input = input
    else
      let low_input = input
    end
  end
  let step = step + 1
end
let offset = 500*(low_input + high_input)

* run the column
alterparam dv = 0.08
alterparam column_start = 0
reset
tran 20p 41n
let last = length(time) - 1
let half = supply/2
if time[last] < 40.99e-9
  let column_ok = 0
end

* split at se, both reads
let se_read0 = -1
let se_read1 = -1
meas tran se_read0 when v(se)=$&half rise=1
meas tran se_read1 when v(se)=$&half rise=2
if (se_read0 < 0) | (se_read1 < 0)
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
if (bl_read0 < -0.5) | (blb_read0 < -0.5) | (bl_read1 < -0.5) | (blb_read1 < -0.5)
  let column_ok = 0
end
let split_read0 = blb_read0 - bl_read0
let split_read1 = bl_read1 - blb_read1
if (split_read0 <= 0) | (split_read1 <= 0)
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
if (se_fall0 < 0) | (se_fall1 < 0)
  let column_ok = 0
end
if column_ok = 1
  meas tran q_idle min v(q) from=0 to=$&se_read0
  meas tran q_hold0 max v(q) from=$&se_fall0 to=$&se_read1
  meas tran q_hold1 min v(q) from=$&se_fall1 to=41n
  meas tran cell_written1 find v(cq0) at=20.5n
  meas tran cell_written0 find v(cq0) at=40.5n
end
if (q_idle < high) | (q_hold0 > low) | (q_hold0 < -0.5) | (q_hold1 < high)
  let column_ok = 0
end
if (cell_written1 < high) | (cell_written0 > low) | (cell_written0 < -0.5)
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
