* JURAM control buffers

* two-inverter buffer, sized per drive below
* Sources on the rail given, n-well on vdd, so a gated stage never forward-biases a well.
.subckt juram_ctrlbuf_stage in out vddp vdd vss wn1=0.3u wp1=0.6u wn2=0.6u wp2=1.2u
xp1 mid in  vddp vdd sg13_lv_pmos w={wp1} l=0.13u
xn1 mid in  vss  vss sg13_lv_nmos w={wn1} l=0.13u
xp2 out mid vddp vdd sg13_lv_pmos w={wp2} l=0.13u
xn2 out mid vss  vss sg13_lv_nmos w={wn2} l=0.13u
.ends

.subckt juram_ctrlbuf pc_b_in wl_en_in we_in se_in a0_in a1_in a2_in a3_in
+ d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ slp_in hold hold_b
+ pc_b wl_en we se iso a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 slp slp_b vdd vddp vss vss_clamp

* sleep, on the ungated supply
* slp_b turns on the array's source switch, about 0.4 pF of thick gate. Both stages idle with
* one device off through retention, so that device is the narrow or long one.
xpslpb slp_b slp_in vdd vdd sg13_lv_pmos w=1u l=0.5u      ;* off in retention, long to leak little
xnslpb slp_b slp_in vss vss sg13_lv_nmos w=1u l=0.13u
xpslp  slp   slp_b  vdd vdd sg13_lv_pmos w=0.6u l=0.13u
xnslp  slp   slp_b  vss vss sg13_lv_nmos w=0.15u l=0.13u   ;* off in retention, narrowest

* precharge, 32 um of PMOS gate and 8 fF of line
xpc pc_b_in pc_b vddp vdd vss juram_ctrlbuf_stage wn1=0.5u wp1=1u wn2=2u wp2=4u
* hold precharge on while the gated rail is down
xnpcclamp pc_b hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u   ;* thick oxide: no gate current while on

* word-line enable, four NAND3 inputs in the decoder
xwl wl_en_in wl_en vddp vdd vss juram_ctrlbuf_stage wn1=0.3u wp1=0.6u wn2=0.8u wp2=1.6u
* write enable, 16 stacks of 0.6 um
xwe we_in we vddp vdd vss juram_ctrlbuf_stage wn1=0.4u wp1=0.8u wn2=1.5u wp2=3u

* sense enable, 16 footers and latch gates
xpse1 se_mid se_in  vddp vdd sg13_lv_pmos w=1.5u l=0.13u   ;* drives both se's and iso's last stages
xnse1 se_mid se_in  vss  vss sg13_lv_nmos w=0.75u l=0.13u
xpse2 se     se_mid vddp vdd sg13_lv_pmos w=4u l=0.13u
xnse2 se     se_mid vss  vss sg13_lv_nmos w=2u l=0.13u

* sense isolation, se or hold, on the ungated supply
* The isolation devices must stay off through retention, and a gate of the gated rail could
* not hold them high without a sneak path into vddp. The 32 isolation gates load iso about
* as the footers load se, so the NAND is sized to rise with se: 22 ps behind it at ss.
xpiso1 iso se_mid vdd vdd sg13_lv_pmos w=3u l=0.13u
xpiso2 iso hold_b vdd vdd sg13_lv_pmos w=1u l=0.13u     ;* only holds iso high in retention
xniso1 iso se_mid niso vss sg13_lv_nmos w=2.5u l=0.13u   ;* stacked, so each is as wide as se's NMOS
xniso2 niso hold_b vss vss sg13_lv_nmos w=2.5u l=0.13u

* address, decoder inputs only
xa0 a0_in a0 vddp vdd vss juram_ctrlbuf_stage
xa1 a1_in a1 vddp vdd vss juram_ctrlbuf_stage
xa2 a2_in a2 vddp vdd vss juram_ctrlbuf_stage
xa3 a3_in a3 vddp vdd vss juram_ctrlbuf_stage

* data, one write driver each
xd0  d0_in  d0  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd1  d1_in  d1  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd2  d2_in  d2  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd3  d3_in  d3  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd4  d4_in  d4  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd5  d5_in  d5  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd6  d6_in  d6  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd7  d7_in  d7  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd8  d8_in  d8  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd9  d9_in  d9  vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd10 d10_in d10 vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd11 d11_in d11 vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd12 d12_in d12 vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd13 d13_in d13 vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd14 d14_in d14 vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd15 d15_in d15 vddp vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u

.ends
