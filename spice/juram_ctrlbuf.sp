* JURAM control buffers

* two-inverter buffer, sized per drive below
.subckt juram_ctrlbuf_stage in out vdd vss wn1=0.3u wp1=0.6u wn2=0.6u wp2=1.2u
xp1 mid in  vdd vdd sg13_lv_pmos w={wp1} l=0.13u
xn1 mid in  vss vss sg13_lv_nmos w={wn1} l=0.13u
xp2 out mid vdd vdd sg13_lv_pmos w={wp2} l=0.13u
xn2 out mid vss vss sg13_lv_nmos w={wn2} l=0.13u
.ends

.subckt juram_ctrlbuf pc_b_in wl_en_in we_in se_in a0_in a1_in a2_in a3_in
+ d0_in d1_in d2_in d3_in d4_in d5_in d6_in d7_in d8_in d9_in d10_in d11_in d12_in d13_in d14_in d15_in
+ pc_b wl_en we se a0 a1 a2 a3
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 vdd vss

* precharge, 32 um of PMOS gate and 8 fF of line
xpc pc_b_in pc_b vdd vss juram_ctrlbuf_stage wn1=0.5u wp1=1u wn2=2u wp2=4u
* word-line enable, four NAND3 inputs in the decoder
xwl wl_en_in wl_en vdd vss juram_ctrlbuf_stage wn1=0.3u wp1=0.6u wn2=0.8u wp2=1.6u
* write enable, 16 stacks of 0.6 um
xwe we_in we vdd vss juram_ctrlbuf_stage wn1=0.4u wp1=0.8u wn2=1.5u wp2=3u
* sense enable, 16 sense amplifiers
xse se_in se vdd vss juram_ctrlbuf_stage wn1=0.5u wp1=1u wn2=2u wp2=4u

* address, decoder inputs only
xa0 a0_in a0 vdd vss juram_ctrlbuf_stage
xa1 a1_in a1 vdd vss juram_ctrlbuf_stage
xa2 a2_in a2 vdd vss juram_ctrlbuf_stage
xa3 a3_in a3 vdd vss juram_ctrlbuf_stage

* data, one write driver each
xd0  d0_in  d0  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd1  d1_in  d1  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd2  d2_in  d2  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd3  d3_in  d3  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd4  d4_in  d4  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd5  d5_in  d5  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd6  d6_in  d6  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd7  d7_in  d7  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd8  d8_in  d8  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd9  d9_in  d9  vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd10 d10_in d10 vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd11 d11_in d11 vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd12 d12_in d12 vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd13 d13_in d13 vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd14 d14_in d14 vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u
xd15 d15_in d15 vdd vss juram_ctrlbuf_stage wn1=0.15u wp1=0.3u wn2=0.3u wp2=0.6u

.ends
