* JURAM 64-word macro

.include juram_array64.sp

.subckt juram64_macro vdd vss slp pc_b wl_en we se a0 a1 a2 a3 a4 a5
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15

* Two inner rails serve retention. The periphery runs from vddp behind a header, and the
* cells' NMOS sources sit on vssa, which a diode raises once the source switch opens. The
* precharge, the n-wells and everything that acts in retention stay on vdd.

* control buffers, on the gated rail but for slp and the isolation gate
xctrlbuf pc_b wl_en we se a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ slp hold hold_b
+ pc_b_i wl_en_i we_i se_i iso_i a_i0 a_i1 a_i2 a_i3
+ d_i0 d_i1 d_i2 d_i3 d_i4 d_i5 d_i6 d_i7 d_i8 d_i9 d_i10 d_i11 d_i12 d_i13 d_i14 d_i15
+ slp_i slp_b_i vdd vddp vss vss juram_ctrlbuf

* buffer the upper address bits
* juram_ctrlbuf buffers a0 to a3 only, so a4 and a5 take its address stage beside it.
xa4 a4 a_i4 vddp vdd vss juram_ctrlbuf_stage
xa5 a5 a_i5 vddp vdd vss juram_ctrlbuf_stage

* periphery header and array source bias
xpgate vdd vss vddp slp_i slp_b_i hold hold_b juram_pgate
xrailbias vssa vss slp_b_i juram_railbias64

* row decoder
xrowdec a_i0 a_i1 a_i2 a_i3 a_i4 a_i5 wl_en_i hold
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
+ wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vddp vss vss juram_rowdec6

* core
xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31
+ wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47
+ wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vssa vdd vss juram_array64

* precharge
xpre0  bl0 blb0 pc_b_i vdd juram_precharge
xpre1  bl1 blb1 pc_b_i vdd juram_precharge
xpre2  bl2 blb2 pc_b_i vdd juram_precharge
xpre3  bl3 blb3 pc_b_i vdd juram_precharge
xpre4  bl4 blb4 pc_b_i vdd juram_precharge
xpre5  bl5 blb5 pc_b_i vdd juram_precharge
xpre6  bl6 blb6 pc_b_i vdd juram_precharge
xpre7  bl7 blb7 pc_b_i vdd juram_precharge
xpre8  bl8 blb8 pc_b_i vdd juram_precharge
xpre9  bl9 blb9 pc_b_i vdd juram_precharge
xpre10 bl10 blb10 pc_b_i vdd juram_precharge
xpre11 bl11 blb11 pc_b_i vdd juram_precharge
xpre12 bl12 blb12 pc_b_i vdd juram_precharge
xpre13 bl13 blb13 pc_b_i vdd juram_precharge
xpre14 bl14 blb14 pc_b_i vdd juram_precharge
xpre15 bl15 blb15 pc_b_i vdd juram_precharge

* write drivers
xwdrv0  bl0 blb0 d_i0 we_i vdd vddp vss juram_wdrv
xwdrv1  bl1 blb1 d_i1 we_i vdd vddp vss juram_wdrv
xwdrv2  bl2 blb2 d_i2 we_i vdd vddp vss juram_wdrv
xwdrv3  bl3 blb3 d_i3 we_i vdd vddp vss juram_wdrv
xwdrv4  bl4 blb4 d_i4 we_i vdd vddp vss juram_wdrv
xwdrv5  bl5 blb5 d_i5 we_i vdd vddp vss juram_wdrv
xwdrv6  bl6 blb6 d_i6 we_i vdd vddp vss juram_wdrv
xwdrv7  bl7 blb7 d_i7 we_i vdd vddp vss juram_wdrv
xwdrv8  bl8 blb8 d_i8 we_i vdd vddp vss juram_wdrv
xwdrv9  bl9 blb9 d_i9 we_i vdd vddp vss juram_wdrv
xwdrv10 bl10 blb10 d_i10 we_i vdd vddp vss juram_wdrv
xwdrv11 bl11 blb11 d_i11 we_i vdd vddp vss juram_wdrv
xwdrv12 bl12 blb12 d_i12 we_i vdd vddp vss juram_wdrv
xwdrv13 bl13 blb13 d_i13 we_i vdd vddp vss juram_wdrv
xwdrv14 bl14 blb14 d_i14 we_i vdd vddp vss juram_wdrv
xwdrv15 bl15 blb15 d_i15 we_i vdd vddp vss juram_wdrv

* sense amplifiers
xsa0  bl0 blb0 se_i iso_i hold q0 vdd vddp vss vss juram_sa
xsa1  bl1 blb1 se_i iso_i hold q1 vdd vddp vss vss juram_sa
xsa2  bl2 blb2 se_i iso_i hold q2 vdd vddp vss vss juram_sa
xsa3  bl3 blb3 se_i iso_i hold q3 vdd vddp vss vss juram_sa
xsa4  bl4 blb4 se_i iso_i hold q4 vdd vddp vss vss juram_sa
xsa5  bl5 blb5 se_i iso_i hold q5 vdd vddp vss vss juram_sa
xsa6  bl6 blb6 se_i iso_i hold q6 vdd vddp vss vss juram_sa
xsa7  bl7 blb7 se_i iso_i hold q7 vdd vddp vss vss juram_sa
xsa8  bl8 blb8 se_i iso_i hold q8 vdd vddp vss vss juram_sa
xsa9  bl9 blb9 se_i iso_i hold q9 vdd vddp vss vss juram_sa
xsa10 bl10 blb10 se_i iso_i hold q10 vdd vddp vss vss juram_sa
xsa11 bl11 blb11 se_i iso_i hold q11 vdd vddp vss vss juram_sa
xsa12 bl12 blb12 se_i iso_i hold q12 vdd vddp vss vss juram_sa
xsa13 bl13 blb13 se_i iso_i hold q13 vdd vddp vss vss juram_sa
xsa14 bl14 blb14 se_i iso_i hold q14 vdd vddp vss vss juram_sa
xsa15 bl15 blb15 se_i iso_i hold q15 vdd vddp vss vss juram_sa

* Control lines cross 16 columns of 2.6 um; bitlines run about 10 um through the
* periphery. Both at 0.2 fF/um until the macro is drawn.
cpc pc_b_i vss 8f
cwe we_i vss 8f
cse se_i vss 8f
ciso iso_i vss 8f
cbl0 bl0 vss 2f
cblb0 blb0 vss 2f
cbl1 bl1 vss 2f
cblb1 blb1 vss 2f
cbl2 bl2 vss 2f
cblb2 blb2 vss 2f
cbl3 bl3 vss 2f
cblb3 blb3 vss 2f
cbl4 bl4 vss 2f
cblb4 blb4 vss 2f
cbl5 bl5 vss 2f
cblb5 blb5 vss 2f
cbl6 bl6 vss 2f
cblb6 blb6 vss 2f
cbl7 bl7 vss 2f
cblb7 blb7 vss 2f
cbl8 bl8 vss 2f
cblb8 blb8 vss 2f
cbl9 bl9 vss 2f
cblb9 blb9 vss 2f
cbl10 bl10 vss 2f
cblb10 blb10 vss 2f
cbl11 bl11 vss 2f
cblb11 blb11 vss 2f
cbl12 bl12 vss 2f
cblb12 blb12 vss 2f
cbl13 bl13 vss 2f
cblb13 blb13 vss 2f
cbl14 bl14 vss 2f
cblb14 blb14 vss 2f
cbl15 bl15 vss 2f
cblb15 blb15 vss 2f

.ends
