* JURAM 64-word sense column split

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
xcell16 bl blb 0 cq16 cqb16 vdd 0 vdd 0 juram_bitcell
xcell17 bl blb 0 cq17 cqb17 vdd 0 vdd 0 juram_bitcell
xcell18 bl blb 0 cq18 cqb18 vdd 0 vdd 0 juram_bitcell
xcell19 bl blb 0 cq19 cqb19 vdd 0 vdd 0 juram_bitcell
xcell20 bl blb 0 cq20 cqb20 vdd 0 vdd 0 juram_bitcell
xcell21 bl blb 0 cq21 cqb21 vdd 0 vdd 0 juram_bitcell
xcell22 bl blb 0 cq22 cqb22 vdd 0 vdd 0 juram_bitcell
xcell23 bl blb 0 cq23 cqb23 vdd 0 vdd 0 juram_bitcell
xcell24 bl blb 0 cq24 cqb24 vdd 0 vdd 0 juram_bitcell
xcell25 bl blb 0 cq25 cqb25 vdd 0 vdd 0 juram_bitcell
xcell26 bl blb 0 cq26 cqb26 vdd 0 vdd 0 juram_bitcell
xcell27 bl blb 0 cq27 cqb27 vdd 0 vdd 0 juram_bitcell
xcell28 bl blb 0 cq28 cqb28 vdd 0 vdd 0 juram_bitcell
xcell29 bl blb 0 cq29 cqb29 vdd 0 vdd 0 juram_bitcell
xcell30 bl blb 0 cq30 cqb30 vdd 0 vdd 0 juram_bitcell
xcell31 bl blb 0 cq31 cqb31 vdd 0 vdd 0 juram_bitcell
xcell32 bl blb 0 cq32 cqb32 vdd 0 vdd 0 juram_bitcell
xcell33 bl blb 0 cq33 cqb33 vdd 0 vdd 0 juram_bitcell
xcell34 bl blb 0 cq34 cqb34 vdd 0 vdd 0 juram_bitcell
xcell35 bl blb 0 cq35 cqb35 vdd 0 vdd 0 juram_bitcell
xcell36 bl blb 0 cq36 cqb36 vdd 0 vdd 0 juram_bitcell
xcell37 bl blb 0 cq37 cqb37 vdd 0 vdd 0 juram_bitcell
xcell38 bl blb 0 cq38 cqb38 vdd 0 vdd 0 juram_bitcell
xcell39 bl blb 0 cq39 cqb39 vdd 0 vdd 0 juram_bitcell
xcell40 bl blb 0 cq40 cqb40 vdd 0 vdd 0 juram_bitcell
xcell41 bl blb 0 cq41 cqb41 vdd 0 vdd 0 juram_bitcell
xcell42 bl blb 0 cq42 cqb42 vdd 0 vdd 0 juram_bitcell
xcell43 bl blb 0 cq43 cqb43 vdd 0 vdd 0 juram_bitcell
xcell44 bl blb 0 cq44 cqb44 vdd 0 vdd 0 juram_bitcell
xcell45 bl blb 0 cq45 cqb45 vdd 0 vdd 0 juram_bitcell
xcell46 bl blb 0 cq46 cqb46 vdd 0 vdd 0 juram_bitcell
xcell47 bl blb 0 cq47 cqb47 vdd 0 vdd 0 juram_bitcell
xcell48 bl blb 0 cq48 cqb48 vdd 0 vdd 0 juram_bitcell
xcell49 bl blb 0 cq49 cqb49 vdd 0 vdd 0 juram_bitcell
xcell50 bl blb 0 cq50 cqb50 vdd 0 vdd 0 juram_bitcell
xcell51 bl blb 0 cq51 cqb51 vdd 0 vdd 0 juram_bitcell
xcell52 bl blb 0 cq52 cqb52 vdd 0 vdd 0 juram_bitcell
xcell53 bl blb 0 cq53 cqb53 vdd 0 vdd 0 juram_bitcell
xcell54 bl blb 0 cq54 cqb54 vdd 0 vdd 0 juram_bitcell
xcell55 bl blb 0 cq55 cqb55 vdd 0 vdd 0 juram_bitcell
xcell56 bl blb 0 cq56 cqb56 vdd 0 vdd 0 juram_bitcell
xcell57 bl blb 0 cq57 cqb57 vdd 0 vdd 0 juram_bitcell
xcell58 bl blb 0 cq58 cqb58 vdd 0 vdd 0 juram_bitcell
xcell59 bl blb 0 cq59 cqb59 vdd 0 vdd 0 juram_bitcell
xcell60 bl blb 0 cq60 cqb60 vdd 0 vdd 0 juram_bitcell
xcell61 bl blb 0 cq61 cqb61 vdd 0 vdd 0 juram_bitcell
xcell62 bl blb 0 cq62 cqb62 vdd 0 vdd 0 juram_bitcell
xcell63 bl blb 0 cq63 cqb63 vdd 0 vdd 0 juram_bitcell

* bitline wire of the drawn 64-row array
* The extracted 64-row array has 34.2 fF on bl0 and 34.5 fF on blb0 (16 rows: 8.7 and 8.8 fF).
* With the 64 cells' junctions, about 11 fF, a line carries about 46 fF besides the periphery.
cbl bl 0 34.5f
cblb blb 0 34.5f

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
.ic v(cq15)={vdd} v(cqb15)=0 v(cq16)={vdd} v(cqb16)=0 v(cq17)={vdd} v(cqb17)=0
.ic v(cq18)={vdd} v(cqb18)=0 v(cq19)={vdd} v(cqb19)=0 v(cq20)={vdd} v(cqb20)=0
.ic v(cq21)={vdd} v(cqb21)=0 v(cq22)={vdd} v(cqb22)=0 v(cq23)={vdd} v(cqb23)=0
.ic v(cq24)={vdd} v(cqb24)=0 v(cq25)={vdd} v(cqb25)=0 v(cq26)={vdd} v(cqb26)=0
.ic v(cq27)={vdd} v(cqb27)=0 v(cq28)={vdd} v(cqb28)=0 v(cq29)={vdd} v(cqb29)=0
.ic v(cq30)={vdd} v(cqb30)=0 v(cq31)={vdd} v(cqb31)=0 v(cq32)={vdd} v(cqb32)=0
.ic v(cq33)={vdd} v(cqb33)=0 v(cq34)={vdd} v(cqb34)=0 v(cq35)={vdd} v(cqb35)=0
.ic v(cq36)={vdd} v(cqb36)=0 v(cq37)={vdd} v(cqb37)=0 v(cq38)={vdd} v(cqb38)=0
.ic v(cq39)={vdd} v(cqb39)=0 v(cq40)={vdd} v(cqb40)=0 v(cq41)={vdd} v(cqb41)=0
.ic v(cq42)={vdd} v(cqb42)=0 v(cq43)={vdd} v(cqb43)=0 v(cq44)={vdd} v(cqb44)=0
.ic v(cq45)={vdd} v(cqb45)=0 v(cq46)={vdd} v(cqb46)=0 v(cq47)={vdd} v(cqb47)=0
.ic v(cq48)={vdd} v(cqb48)=0 v(cq49)={vdd} v(cqb49)=0 v(cq50)={vdd} v(cqb50)=0
.ic v(cq51)={vdd} v(cqb51)=0 v(cq52)={vdd} v(cqb52)=0 v(cq53)={vdd} v(cqb53)=0
.ic v(cq54)={vdd} v(cqb54)=0 v(cq55)={vdd} v(cqb55)=0 v(cq56)={vdd} v(cqb56)=0
.ic v(cq57)={vdd} v(cqb57)=0 v(cq58)={vdd} v(cqb58)=0 v(cq59)={vdd} v(cqb59)=0
.ic v(cq60)={vdd} v(cqb60)=0 v(cq61)={vdd} v(cqb61)=0 v(cq62)={vdd} v(cqb62)=0
.ic v(cq63)={vdd} v(cqb63)=0

.control
set num_threads=1

let high = 0.9*supply
let low = 0.1*supply
let half = supply/2
let column_ok = 1
let split = 0

* run the column
* Steps of up to 100 ps lower the split by 1.4 to 2.0 mV against 20 ps (ss samples 191 and 192).
* The column integrates by gear: with the trapezoidal rule, a 16-word ss sample stopped with a
* timestep too small as se rose. Newton's voltage floor is 10 uV, because with the default 1 uV
* ss sample 192 stopped the same way in the read of 1, at a time point that no step size solved.
save bl blb se q cq0
option method=gear
option vntol=1e-5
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

if column_ok = 1
  echo "split_mv = $&split"
end
.endc
.end
