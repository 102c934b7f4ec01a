* JURAM tall array read and write

* Rows 0, 1, 31, 32, 62 and 63 of the 64-row array are written with a checkerboard (0x5555 in
* even rows) through the bitlines and read back by the sign of their bitline split, then the
* same is done with the inverse. While a row is read, the 58 other rows hold the opposite of
* its data and leak into the line that must stay high; they are written all at once, with
* their word lines raised together. Each 5 ns cycle handles one write or read: data or
* precharge from 0.2 ns, word line from 1 to 2.5 ns, split sampled at 2.45 ns.
*
* cycles  0-5   write the checkerboard into rows 0, 1, 31, 32, 62 and 63
* cycle   6     write the 58 other rows with the odd rows' data
* cycles  7-9   read rows 0, 32 and 62
* cycle  10     write the 58 other rows with the even rows' data
* cycles 11-13  read rows 1, 31 and 63
* cycles 14-19  write the inverse into the six rows, whose even rows then hold the odd rows' data
* cycles 20-22  read rows 0, 32 and 62, against the 58 rows written in cycle 10
* cycle  23     write the 58 other rows with the odd rows' data
* cycles 24-26  read rows 1, 31 and 63

.include spice/juram_array64.sp

vdd vdd 0 {vdd}

xarray bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9 bl10 bl11 bl12 bl13 bl14 bl15
+ blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10 blb11 blb12 blb13 blb14 blb15
+ wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19
+ wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30 wl31 wl32 wl33 wl34 wl35 wl36 wl37
+ wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49 wl50 wl51 wl52 wl53 wl54 wl55
+ wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd 0 vdd 0 juram_array64

* start cells in the inverse checkerboard
* Each cell's high node starts at the supply. Left free, the cells start balanced, and the
* transient that resolved them stopped at 0.55 ns at tt (timestep too small). Inverse data
* makes the first writes flip the six rows. The lines are those of scripts/make_array.py
* --rows 64 --held, with q and qb exchanged.
.ic v(xarray.qb_0_0)={vdd} v(xarray.q_0_1)={vdd} v(xarray.qb_0_2)={vdd} v(xarray.q_0_3)={vdd} v(xarray.qb_0_4)={vdd} v(xarray.q_0_5)={vdd} v(xarray.qb_0_6)={vdd} v(xarray.q_0_7)={vdd}
.ic v(xarray.qb_0_8)={vdd} v(xarray.q_0_9)={vdd} v(xarray.qb_0_10)={vdd} v(xarray.q_0_11)={vdd} v(xarray.qb_0_12)={vdd} v(xarray.q_0_13)={vdd} v(xarray.qb_0_14)={vdd} v(xarray.q_0_15)={vdd}
.ic v(xarray.q_1_0)={vdd} v(xarray.qb_1_1)={vdd} v(xarray.q_1_2)={vdd} v(xarray.qb_1_3)={vdd} v(xarray.q_1_4)={vdd} v(xarray.qb_1_5)={vdd} v(xarray.q_1_6)={vdd} v(xarray.qb_1_7)={vdd}
.ic v(xarray.q_1_8)={vdd} v(xarray.qb_1_9)={vdd} v(xarray.q_1_10)={vdd} v(xarray.qb_1_11)={vdd} v(xarray.q_1_12)={vdd} v(xarray.qb_1_13)={vdd} v(xarray.q_1_14)={vdd} v(xarray.qb_1_15)={vdd}
.ic v(xarray.qb_2_0)={vdd} v(xarray.q_2_1)={vdd} v(xarray.qb_2_2)={vdd} v(xarray.q_2_3)={vdd} v(xarray.qb_2_4)={vdd} v(xarray.q_2_5)={vdd} v(xarray.qb_2_6)={vdd} v(xarray.q_2_7)={vdd}
.ic v(xarray.qb_2_8)={vdd} v(xarray.q_2_9)={vdd} v(xarray.qb_2_10)={vdd} v(xarray.q_2_11)={vdd} v(xarray.qb_2_12)={vdd} v(xarray.q_2_13)={vdd} v(xarray.qb_2_14)={vdd} v(xarray.q_2_15)={vdd}
.ic v(xarray.q_3_0)={vdd} v(xarray.qb_3_1)={vdd} v(xarray.q_3_2)={vdd} v(xarray.qb_3_3)={vdd} v(xarray.q_3_4)={vdd} v(xarray.qb_3_5)={vdd} v(xarray.q_3_6)={vdd} v(xarray.qb_3_7)={vdd}
.ic v(xarray.q_3_8)={vdd} v(xarray.qb_3_9)={vdd} v(xarray.q_3_10)={vdd} v(xarray.qb_3_11)={vdd} v(xarray.q_3_12)={vdd} v(xarray.qb_3_13)={vdd} v(xarray.q_3_14)={vdd} v(xarray.qb_3_15)={vdd}
.ic v(xarray.qb_4_0)={vdd} v(xarray.q_4_1)={vdd} v(xarray.qb_4_2)={vdd} v(xarray.q_4_3)={vdd} v(xarray.qb_4_4)={vdd} v(xarray.q_4_5)={vdd} v(xarray.qb_4_6)={vdd} v(xarray.q_4_7)={vdd}
.ic v(xarray.qb_4_8)={vdd} v(xarray.q_4_9)={vdd} v(xarray.qb_4_10)={vdd} v(xarray.q_4_11)={vdd} v(xarray.qb_4_12)={vdd} v(xarray.q_4_13)={vdd} v(xarray.qb_4_14)={vdd} v(xarray.q_4_15)={vdd}
.ic v(xarray.q_5_0)={vdd} v(xarray.qb_5_1)={vdd} v(xarray.q_5_2)={vdd} v(xarray.qb_5_3)={vdd} v(xarray.q_5_4)={vdd} v(xarray.qb_5_5)={vdd} v(xarray.q_5_6)={vdd} v(xarray.qb_5_7)={vdd}
.ic v(xarray.q_5_8)={vdd} v(xarray.qb_5_9)={vdd} v(xarray.q_5_10)={vdd} v(xarray.qb_5_11)={vdd} v(xarray.q_5_12)={vdd} v(xarray.qb_5_13)={vdd} v(xarray.q_5_14)={vdd} v(xarray.qb_5_15)={vdd}
.ic v(xarray.qb_6_0)={vdd} v(xarray.q_6_1)={vdd} v(xarray.qb_6_2)={vdd} v(xarray.q_6_3)={vdd} v(xarray.qb_6_4)={vdd} v(xarray.q_6_5)={vdd} v(xarray.qb_6_6)={vdd} v(xarray.q_6_7)={vdd}
.ic v(xarray.qb_6_8)={vdd} v(xarray.q_6_9)={vdd} v(xarray.qb_6_10)={vdd} v(xarray.q_6_11)={vdd} v(xarray.qb_6_12)={vdd} v(xarray.q_6_13)={vdd} v(xarray.qb_6_14)={vdd} v(xarray.q_6_15)={vdd}
.ic v(xarray.q_7_0)={vdd} v(xarray.qb_7_1)={vdd} v(xarray.q_7_2)={vdd} v(xarray.qb_7_3)={vdd} v(xarray.q_7_4)={vdd} v(xarray.qb_7_5)={vdd} v(xarray.q_7_6)={vdd} v(xarray.qb_7_7)={vdd}
.ic v(xarray.q_7_8)={vdd} v(xarray.qb_7_9)={vdd} v(xarray.q_7_10)={vdd} v(xarray.qb_7_11)={vdd} v(xarray.q_7_12)={vdd} v(xarray.qb_7_13)={vdd} v(xarray.q_7_14)={vdd} v(xarray.qb_7_15)={vdd}
.ic v(xarray.qb_8_0)={vdd} v(xarray.q_8_1)={vdd} v(xarray.qb_8_2)={vdd} v(xarray.q_8_3)={vdd} v(xarray.qb_8_4)={vdd} v(xarray.q_8_5)={vdd} v(xarray.qb_8_6)={vdd} v(xarray.q_8_7)={vdd}
.ic v(xarray.qb_8_8)={vdd} v(xarray.q_8_9)={vdd} v(xarray.qb_8_10)={vdd} v(xarray.q_8_11)={vdd} v(xarray.qb_8_12)={vdd} v(xarray.q_8_13)={vdd} v(xarray.qb_8_14)={vdd} v(xarray.q_8_15)={vdd}
.ic v(xarray.q_9_0)={vdd} v(xarray.qb_9_1)={vdd} v(xarray.q_9_2)={vdd} v(xarray.qb_9_3)={vdd} v(xarray.q_9_4)={vdd} v(xarray.qb_9_5)={vdd} v(xarray.q_9_6)={vdd} v(xarray.qb_9_7)={vdd}
.ic v(xarray.q_9_8)={vdd} v(xarray.qb_9_9)={vdd} v(xarray.q_9_10)={vdd} v(xarray.qb_9_11)={vdd} v(xarray.q_9_12)={vdd} v(xarray.qb_9_13)={vdd} v(xarray.q_9_14)={vdd} v(xarray.qb_9_15)={vdd}
.ic v(xarray.qb_10_0)={vdd} v(xarray.q_10_1)={vdd} v(xarray.qb_10_2)={vdd} v(xarray.q_10_3)={vdd} v(xarray.qb_10_4)={vdd} v(xarray.q_10_5)={vdd} v(xarray.qb_10_6)={vdd} v(xarray.q_10_7)={vdd}
.ic v(xarray.qb_10_8)={vdd} v(xarray.q_10_9)={vdd} v(xarray.qb_10_10)={vdd} v(xarray.q_10_11)={vdd} v(xarray.qb_10_12)={vdd} v(xarray.q_10_13)={vdd} v(xarray.qb_10_14)={vdd} v(xarray.q_10_15)={vdd}
.ic v(xarray.q_11_0)={vdd} v(xarray.qb_11_1)={vdd} v(xarray.q_11_2)={vdd} v(xarray.qb_11_3)={vdd} v(xarray.q_11_4)={vdd} v(xarray.qb_11_5)={vdd} v(xarray.q_11_6)={vdd} v(xarray.qb_11_7)={vdd}
.ic v(xarray.q_11_8)={vdd} v(xarray.qb_11_9)={vdd} v(xarray.q_11_10)={vdd} v(xarray.qb_11_11)={vdd} v(xarray.q_11_12)={vdd} v(xarray.qb_11_13)={vdd} v(xarray.q_11_14)={vdd} v(xarray.qb_11_15)={vdd}
.ic v(xarray.qb_12_0)={vdd} v(xarray.q_12_1)={vdd} v(xarray.qb_12_2)={vdd} v(xarray.q_12_3)={vdd} v(xarray.qb_12_4)={vdd} v(xarray.q_12_5)={vdd} v(xarray.qb_12_6)={vdd} v(xarray.q_12_7)={vdd}
.ic v(xarray.qb_12_8)={vdd} v(xarray.q_12_9)={vdd} v(xarray.qb_12_10)={vdd} v(xarray.q_12_11)={vdd} v(xarray.qb_12_12)={vdd} v(xarray.q_12_13)={vdd} v(xarray.qb_12_14)={vdd} v(xarray.q_12_15)={vdd}
.ic v(xarray.q_13_0)={vdd} v(xarray.qb_13_1)={vdd} v(xarray.q_13_2)={vdd} v(xarray.qb_13_3)={vdd} v(xarray.q_13_4)={vdd} v(xarray.qb_13_5)={vdd} v(xarray.q_13_6)={vdd} v(xarray.qb_13_7)={vdd}
.ic v(xarray.q_13_8)={vdd} v(xarray.qb_13_9)={vdd} v(xarray.q_13_10)={vdd} v(xarray.qb_13_11)={vdd} v(xarray.q_13_12)={vdd} v(xarray.qb_13_13)={vdd} v(xarray.q_13_14)={vdd} v(xarray.qb_13_15)={vdd}
.ic v(xarray.qb_14_0)={vdd} v(xarray.q_14_1)={vdd} v(xarray.qb_14_2)={vdd} v(xarray.q_14_3)={vdd} v(xarray.qb_14_4)={vdd} v(xarray.q_14_5)={vdd} v(xarray.qb_14_6)={vdd} v(xarray.q_14_7)={vdd}
.ic v(xarray.qb_14_8)={vdd} v(xarray.q_14_9)={vdd} v(xarray.qb_14_10)={vdd} v(xarray.q_14_11)={vdd} v(xarray.qb_14_12)={vdd} v(xarray.q_14_13)={vdd} v(xarray.qb_14_14)={vdd} v(xarray.q_14_15)={vdd}
.ic v(xarray.q_15_0)={vdd} v(xarray.qb_15_1)={vdd} v(xarray.q_15_2)={vdd} v(xarray.qb_15_3)={vdd} v(xarray.q_15_4)={vdd} v(xarray.qb_15_5)={vdd} v(xarray.q_15_6)={vdd} v(xarray.qb_15_7)={vdd}
.ic v(xarray.q_15_8)={vdd} v(xarray.qb_15_9)={vdd} v(xarray.q_15_10)={vdd} v(xarray.qb_15_11)={vdd} v(xarray.q_15_12)={vdd} v(xarray.qb_15_13)={vdd} v(xarray.q_15_14)={vdd} v(xarray.qb_15_15)={vdd}
.ic v(xarray.qb_16_0)={vdd} v(xarray.q_16_1)={vdd} v(xarray.qb_16_2)={vdd} v(xarray.q_16_3)={vdd} v(xarray.qb_16_4)={vdd} v(xarray.q_16_5)={vdd} v(xarray.qb_16_6)={vdd} v(xarray.q_16_7)={vdd}
.ic v(xarray.qb_16_8)={vdd} v(xarray.q_16_9)={vdd} v(xarray.qb_16_10)={vdd} v(xarray.q_16_11)={vdd} v(xarray.qb_16_12)={vdd} v(xarray.q_16_13)={vdd} v(xarray.qb_16_14)={vdd} v(xarray.q_16_15)={vdd}
.ic v(xarray.q_17_0)={vdd} v(xarray.qb_17_1)={vdd} v(xarray.q_17_2)={vdd} v(xarray.qb_17_3)={vdd} v(xarray.q_17_4)={vdd} v(xarray.qb_17_5)={vdd} v(xarray.q_17_6)={vdd} v(xarray.qb_17_7)={vdd}
.ic v(xarray.q_17_8)={vdd} v(xarray.qb_17_9)={vdd} v(xarray.q_17_10)={vdd} v(xarray.qb_17_11)={vdd} v(xarray.q_17_12)={vdd} v(xarray.qb_17_13)={vdd} v(xarray.q_17_14)={vdd} v(xarray.qb_17_15)={vdd}
.ic v(xarray.qb_18_0)={vdd} v(xarray.q_18_1)={vdd} v(xarray.qb_18_2)={vdd} v(xarray.q_18_3)={vdd} v(xarray.qb_18_4)={vdd} v(xarray.q_18_5)={vdd} v(xarray.qb_18_6)={vdd} v(xarray.q_18_7)={vdd}
.ic v(xarray.qb_18_8)={vdd} v(xarray.q_18_9)={vdd} v(xarray.qb_18_10)={vdd} v(xarray.q_18_11)={vdd} v(xarray.qb_18_12)={vdd} v(xarray.q_18_13)={vdd} v(xarray.qb_18_14)={vdd} v(xarray.q_18_15)={vdd}
.ic v(xarray.q_19_0)={vdd} v(xarray.qb_19_1)={vdd} v(xarray.q_19_2)={vdd} v(xarray.qb_19_3)={vdd} v(xarray.q_19_4)={vdd} v(xarray.qb_19_5)={vdd} v(xarray.q_19_6)={vdd} v(xarray.qb_19_7)={vdd}
.ic v(xarray.q_19_8)={vdd} v(xarray.qb_19_9)={vdd} v(xarray.q_19_10)={vdd} v(xarray.qb_19_11)={vdd} v(xarray.q_19_12)={vdd} v(xarray.qb_19_13)={vdd} v(xarray.q_19_14)={vdd} v(xarray.qb_19_15)={vdd}
.ic v(xarray.qb_20_0)={vdd} v(xarray.q_20_1)={vdd} v(xarray.qb_20_2)={vdd} v(xarray.q_20_3)={vdd} v(xarray.qb_20_4)={vdd} v(xarray.q_20_5)={vdd} v(xarray.qb_20_6)={vdd} v(xarray.q_20_7)={vdd}
.ic v(xarray.qb_20_8)={vdd} v(xarray.q_20_9)={vdd} v(xarray.qb_20_10)={vdd} v(xarray.q_20_11)={vdd} v(xarray.qb_20_12)={vdd} v(xarray.q_20_13)={vdd} v(xarray.qb_20_14)={vdd} v(xarray.q_20_15)={vdd}
.ic v(xarray.q_21_0)={vdd} v(xarray.qb_21_1)={vdd} v(xarray.q_21_2)={vdd} v(xarray.qb_21_3)={vdd} v(xarray.q_21_4)={vdd} v(xarray.qb_21_5)={vdd} v(xarray.q_21_6)={vdd} v(xarray.qb_21_7)={vdd}
.ic v(xarray.q_21_8)={vdd} v(xarray.qb_21_9)={vdd} v(xarray.q_21_10)={vdd} v(xarray.qb_21_11)={vdd} v(xarray.q_21_12)={vdd} v(xarray.qb_21_13)={vdd} v(xarray.q_21_14)={vdd} v(xarray.qb_21_15)={vdd}
.ic v(xarray.qb_22_0)={vdd} v(xarray.q_22_1)={vdd} v(xarray.qb_22_2)={vdd} v(xarray.q_22_3)={vdd} v(xarray.qb_22_4)={vdd} v(xarray.q_22_5)={vdd} v(xarray.qb_22_6)={vdd} v(xarray.q_22_7)={vdd}
.ic v(xarray.qb_22_8)={vdd} v(xarray.q_22_9)={vdd} v(xarray.qb_22_10)={vdd} v(xarray.q_22_11)={vdd} v(xarray.qb_22_12)={vdd} v(xarray.q_22_13)={vdd} v(xarray.qb_22_14)={vdd} v(xarray.q_22_15)={vdd}
.ic v(xarray.q_23_0)={vdd} v(xarray.qb_23_1)={vdd} v(xarray.q_23_2)={vdd} v(xarray.qb_23_3)={vdd} v(xarray.q_23_4)={vdd} v(xarray.qb_23_5)={vdd} v(xarray.q_23_6)={vdd} v(xarray.qb_23_7)={vdd}
.ic v(xarray.q_23_8)={vdd} v(xarray.qb_23_9)={vdd} v(xarray.q_23_10)={vdd} v(xarray.qb_23_11)={vdd} v(xarray.q_23_12)={vdd} v(xarray.qb_23_13)={vdd} v(xarray.q_23_14)={vdd} v(xarray.qb_23_15)={vdd}
.ic v(xarray.qb_24_0)={vdd} v(xarray.q_24_1)={vdd} v(xarray.qb_24_2)={vdd} v(xarray.q_24_3)={vdd} v(xarray.qb_24_4)={vdd} v(xarray.q_24_5)={vdd} v(xarray.qb_24_6)={vdd} v(xarray.q_24_7)={vdd}
.ic v(xarray.qb_24_8)={vdd} v(xarray.q_24_9)={vdd} v(xarray.qb_24_10)={vdd} v(xarray.q_24_11)={vdd} v(xarray.qb_24_12)={vdd} v(xarray.q_24_13)={vdd} v(xarray.qb_24_14)={vdd} v(xarray.q_24_15)={vdd}
.ic v(xarray.q_25_0)={vdd} v(xarray.qb_25_1)={vdd} v(xarray.q_25_2)={vdd} v(xarray.qb_25_3)={vdd} v(xarray.q_25_4)={vdd} v(xarray.qb_25_5)={vdd} v(xarray.q_25_6)={vdd} v(xarray.qb_25_7)={vdd}
.ic v(xarray.q_25_8)={vdd} v(xarray.qb_25_9)={vdd} v(xarray.q_25_10)={vdd} v(xarray.qb_25_11)={vdd} v(xarray.q_25_12)={vdd} v(xarray.qb_25_13)={vdd} v(xarray.q_25_14)={vdd} v(xarray.qb_25_15)={vdd}
.ic v(xarray.qb_26_0)={vdd} v(xarray.q_26_1)={vdd} v(xarray.qb_26_2)={vdd} v(xarray.q_26_3)={vdd} v(xarray.qb_26_4)={vdd} v(xarray.q_26_5)={vdd} v(xarray.qb_26_6)={vdd} v(xarray.q_26_7)={vdd}
.ic v(xarray.qb_26_8)={vdd} v(xarray.q_26_9)={vdd} v(xarray.qb_26_10)={vdd} v(xarray.q_26_11)={vdd} v(xarray.qb_26_12)={vdd} v(xarray.q_26_13)={vdd} v(xarray.qb_26_14)={vdd} v(xarray.q_26_15)={vdd}
.ic v(xarray.q_27_0)={vdd} v(xarray.qb_27_1)={vdd} v(xarray.q_27_2)={vdd} v(xarray.qb_27_3)={vdd} v(xarray.q_27_4)={vdd} v(xarray.qb_27_5)={vdd} v(xarray.q_27_6)={vdd} v(xarray.qb_27_7)={vdd}
.ic v(xarray.q_27_8)={vdd} v(xarray.qb_27_9)={vdd} v(xarray.q_27_10)={vdd} v(xarray.qb_27_11)={vdd} v(xarray.q_27_12)={vdd} v(xarray.qb_27_13)={vdd} v(xarray.q_27_14)={vdd} v(xarray.qb_27_15)={vdd}
.ic v(xarray.qb_28_0)={vdd} v(xarray.q_28_1)={vdd} v(xarray.qb_28_2)={vdd} v(xarray.q_28_3)={vdd} v(xarray.qb_28_4)={vdd} v(xarray.q_28_5)={vdd} v(xarray.qb_28_6)={vdd} v(xarray.q_28_7)={vdd}
.ic v(xarray.qb_28_8)={vdd} v(xarray.q_28_9)={vdd} v(xarray.qb_28_10)={vdd} v(xarray.q_28_11)={vdd} v(xarray.qb_28_12)={vdd} v(xarray.q_28_13)={vdd} v(xarray.qb_28_14)={vdd} v(xarray.q_28_15)={vdd}
.ic v(xarray.q_29_0)={vdd} v(xarray.qb_29_1)={vdd} v(xarray.q_29_2)={vdd} v(xarray.qb_29_3)={vdd} v(xarray.q_29_4)={vdd} v(xarray.qb_29_5)={vdd} v(xarray.q_29_6)={vdd} v(xarray.qb_29_7)={vdd}
.ic v(xarray.q_29_8)={vdd} v(xarray.qb_29_9)={vdd} v(xarray.q_29_10)={vdd} v(xarray.qb_29_11)={vdd} v(xarray.q_29_12)={vdd} v(xarray.qb_29_13)={vdd} v(xarray.q_29_14)={vdd} v(xarray.qb_29_15)={vdd}
.ic v(xarray.qb_30_0)={vdd} v(xarray.q_30_1)={vdd} v(xarray.qb_30_2)={vdd} v(xarray.q_30_3)={vdd} v(xarray.qb_30_4)={vdd} v(xarray.q_30_5)={vdd} v(xarray.qb_30_6)={vdd} v(xarray.q_30_7)={vdd}
.ic v(xarray.qb_30_8)={vdd} v(xarray.q_30_9)={vdd} v(xarray.qb_30_10)={vdd} v(xarray.q_30_11)={vdd} v(xarray.qb_30_12)={vdd} v(xarray.q_30_13)={vdd} v(xarray.qb_30_14)={vdd} v(xarray.q_30_15)={vdd}
.ic v(xarray.q_31_0)={vdd} v(xarray.qb_31_1)={vdd} v(xarray.q_31_2)={vdd} v(xarray.qb_31_3)={vdd} v(xarray.q_31_4)={vdd} v(xarray.qb_31_5)={vdd} v(xarray.q_31_6)={vdd} v(xarray.qb_31_7)={vdd}
.ic v(xarray.q_31_8)={vdd} v(xarray.qb_31_9)={vdd} v(xarray.q_31_10)={vdd} v(xarray.qb_31_11)={vdd} v(xarray.q_31_12)={vdd} v(xarray.qb_31_13)={vdd} v(xarray.q_31_14)={vdd} v(xarray.qb_31_15)={vdd}
.ic v(xarray.qb_32_0)={vdd} v(xarray.q_32_1)={vdd} v(xarray.qb_32_2)={vdd} v(xarray.q_32_3)={vdd} v(xarray.qb_32_4)={vdd} v(xarray.q_32_5)={vdd} v(xarray.qb_32_6)={vdd} v(xarray.q_32_7)={vdd}
.ic v(xarray.qb_32_8)={vdd} v(xarray.q_32_9)={vdd} v(xarray.qb_32_10)={vdd} v(xarray.q_32_11)={vdd} v(xarray.qb_32_12)={vdd} v(xarray.q_32_13)={vdd} v(xarray.qb_32_14)={vdd} v(xarray.q_32_15)={vdd}
.ic v(xarray.q_33_0)={vdd} v(xarray.qb_33_1)={vdd} v(xarray.q_33_2)={vdd} v(xarray.qb_33_3)={vdd} v(xarray.q_33_4)={vdd} v(xarray.qb_33_5)={vdd} v(xarray.q_33_6)={vdd} v(xarray.qb_33_7)={vdd}
.ic v(xarray.q_33_8)={vdd} v(xarray.qb_33_9)={vdd} v(xarray.q_33_10)={vdd} v(xarray.qb_33_11)={vdd} v(xarray.q_33_12)={vdd} v(xarray.qb_33_13)={vdd} v(xarray.q_33_14)={vdd} v(xarray.qb_33_15)={vdd}
.ic v(xarray.qb_34_0)={vdd} v(xarray.q_34_1)={vdd} v(xarray.qb_34_2)={vdd} v(xarray.q_34_3)={vdd} v(xarray.qb_34_4)={vdd} v(xarray.q_34_5)={vdd} v(xarray.qb_34_6)={vdd} v(xarray.q_34_7)={vdd}
.ic v(xarray.qb_34_8)={vdd} v(xarray.q_34_9)={vdd} v(xarray.qb_34_10)={vdd} v(xarray.q_34_11)={vdd} v(xarray.qb_34_12)={vdd} v(xarray.q_34_13)={vdd} v(xarray.qb_34_14)={vdd} v(xarray.q_34_15)={vdd}
.ic v(xarray.q_35_0)={vdd} v(xarray.qb_35_1)={vdd} v(xarray.q_35_2)={vdd} v(xarray.qb_35_3)={vdd} v(xarray.q_35_4)={vdd} v(xarray.qb_35_5)={vdd} v(xarray.q_35_6)={vdd} v(xarray.qb_35_7)={vdd}
.ic v(xarray.q_35_8)={vdd} v(xarray.qb_35_9)={vdd} v(xarray.q_35_10)={vdd} v(xarray.qb_35_11)={vdd} v(xarray.q_35_12)={vdd} v(xarray.qb_35_13)={vdd} v(xarray.q_35_14)={vdd} v(xarray.qb_35_15)={vdd}
.ic v(xarray.qb_36_0)={vdd} v(xarray.q_36_1)={vdd} v(xarray.qb_36_2)={vdd} v(xarray.q_36_3)={vdd} v(xarray.qb_36_4)={vdd} v(xarray.q_36_5)={vdd} v(xarray.qb_36_6)={vdd} v(xarray.q_36_7)={vdd}
.ic v(xarray.qb_36_8)={vdd} v(xarray.q_36_9)={vdd} v(xarray.qb_36_10)={vdd} v(xarray.q_36_11)={vdd} v(xarray.qb_36_12)={vdd} v(xarray.q_36_13)={vdd} v(xarray.qb_36_14)={vdd} v(xarray.q_36_15)={vdd}
.ic v(xarray.q_37_0)={vdd} v(xarray.qb_37_1)={vdd} v(xarray.q_37_2)={vdd} v(xarray.qb_37_3)={vdd} v(xarray.q_37_4)={vdd} v(xarray.qb_37_5)={vdd} v(xarray.q_37_6)={vdd} v(xarray.qb_37_7)={vdd}
.ic v(xarray.q_37_8)={vdd} v(xarray.qb_37_9)={vdd} v(xarray.q_37_10)={vdd} v(xarray.qb_37_11)={vdd} v(xarray.q_37_12)={vdd} v(xarray.qb_37_13)={vdd} v(xarray.q_37_14)={vdd} v(xarray.qb_37_15)={vdd}
.ic v(xarray.qb_38_0)={vdd} v(xarray.q_38_1)={vdd} v(xarray.qb_38_2)={vdd} v(xarray.q_38_3)={vdd} v(xarray.qb_38_4)={vdd} v(xarray.q_38_5)={vdd} v(xarray.qb_38_6)={vdd} v(xarray.q_38_7)={vdd}
.ic v(xarray.qb_38_8)={vdd} v(xarray.q_38_9)={vdd} v(xarray.qb_38_10)={vdd} v(xarray.q_38_11)={vdd} v(xarray.qb_38_12)={vdd} v(xarray.q_38_13)={vdd} v(xarray.qb_38_14)={vdd} v(xarray.q_38_15)={vdd}
.ic v(xarray.q_39_0)={vdd} v(xarray.qb_39_1)={vdd} v(xarray.q_39_2)={vdd} v(xarray.qb_39_3)={vdd} v(xarray.q_39_4)={vdd} v(xarray.qb_39_5)={vdd} v(xarray.q_39_6)={vdd} v(xarray.qb_39_7)={vdd}
.ic v(xarray.q_39_8)={vdd} v(xarray.qb_39_9)={vdd} v(xarray.q_39_10)={vdd} v(xarray.qb_39_11)={vdd} v(xarray.q_39_12)={vdd} v(xarray.qb_39_13)={vdd} v(xarray.q_39_14)={vdd} v(xarray.qb_39_15)={vdd}
.ic v(xarray.qb_40_0)={vdd} v(xarray.q_40_1)={vdd} v(xarray.qb_40_2)={vdd} v(xarray.q_40_3)={vdd} v(xarray.qb_40_4)={vdd} v(xarray.q_40_5)={vdd} v(xarray.qb_40_6)={vdd} v(xarray.q_40_7)={vdd}
.ic v(xarray.qb_40_8)={vdd} v(xarray.q_40_9)={vdd} v(xarray.qb_40_10)={vdd} v(xarray.q_40_11)={vdd} v(xarray.qb_40_12)={vdd} v(xarray.q_40_13)={vdd} v(xarray.qb_40_14)={vdd} v(xarray.q_40_15)={vdd}
.ic v(xarray.q_41_0)={vdd} v(xarray.qb_41_1)={vdd} v(xarray.q_41_2)={vdd} v(xarray.qb_41_3)={vdd} v(xarray.q_41_4)={vdd} v(xarray.qb_41_5)={vdd} v(xarray.q_41_6)={vdd} v(xarray.qb_41_7)={vdd}
.ic v(xarray.q_41_8)={vdd} v(xarray.qb_41_9)={vdd} v(xarray.q_41_10)={vdd} v(xarray.qb_41_11)={vdd} v(xarray.q_41_12)={vdd} v(xarray.qb_41_13)={vdd} v(xarray.q_41_14)={vdd} v(xarray.qb_41_15)={vdd}
.ic v(xarray.qb_42_0)={vdd} v(xarray.q_42_1)={vdd} v(xarray.qb_42_2)={vdd} v(xarray.q_42_3)={vdd} v(xarray.qb_42_4)={vdd} v(xarray.q_42_5)={vdd} v(xarray.qb_42_6)={vdd} v(xarray.q_42_7)={vdd}
.ic v(xarray.qb_42_8)={vdd} v(xarray.q_42_9)={vdd} v(xarray.qb_42_10)={vdd} v(xarray.q_42_11)={vdd} v(xarray.qb_42_12)={vdd} v(xarray.q_42_13)={vdd} v(xarray.qb_42_14)={vdd} v(xarray.q_42_15)={vdd}
.ic v(xarray.q_43_0)={vdd} v(xarray.qb_43_1)={vdd} v(xarray.q_43_2)={vdd} v(xarray.qb_43_3)={vdd} v(xarray.q_43_4)={vdd} v(xarray.qb_43_5)={vdd} v(xarray.q_43_6)={vdd} v(xarray.qb_43_7)={vdd}
.ic v(xarray.q_43_8)={vdd} v(xarray.qb_43_9)={vdd} v(xarray.q_43_10)={vdd} v(xarray.qb_43_11)={vdd} v(xarray.q_43_12)={vdd} v(xarray.qb_43_13)={vdd} v(xarray.q_43_14)={vdd} v(xarray.qb_43_15)={vdd}
.ic v(xarray.qb_44_0)={vdd} v(xarray.q_44_1)={vdd} v(xarray.qb_44_2)={vdd} v(xarray.q_44_3)={vdd} v(xarray.qb_44_4)={vdd} v(xarray.q_44_5)={vdd} v(xarray.qb_44_6)={vdd} v(xarray.q_44_7)={vdd}
.ic v(xarray.qb_44_8)={vdd} v(xarray.q_44_9)={vdd} v(xarray.qb_44_10)={vdd} v(xarray.q_44_11)={vdd} v(xarray.qb_44_12)={vdd} v(xarray.q_44_13)={vdd} v(xarray.qb_44_14)={vdd} v(xarray.q_44_15)={vdd}
.ic v(xarray.q_45_0)={vdd} v(xarray.qb_45_1)={vdd} v(xarray.q_45_2)={vdd} v(xarray.qb_45_3)={vdd} v(xarray.q_45_4)={vdd} v(xarray.qb_45_5)={vdd} v(xarray.q_45_6)={vdd} v(xarray.qb_45_7)={vdd}
.ic v(xarray.q_45_8)={vdd} v(xarray.qb_45_9)={vdd} v(xarray.q_45_10)={vdd} v(xarray.qb_45_11)={vdd} v(xarray.q_45_12)={vdd} v(xarray.qb_45_13)={vdd} v(xarray.q_45_14)={vdd} v(xarray.qb_45_15)={vdd}
.ic v(xarray.qb_46_0)={vdd} v(xarray.q_46_1)={vdd} v(xarray.qb_46_2)={vdd} v(xarray.q_46_3)={vdd} v(xarray.qb_46_4)={vdd} v(xarray.q_46_5)={vdd} v(xarray.qb_46_6)={vdd} v(xarray.q_46_7)={vdd}
.ic v(xarray.qb_46_8)={vdd} v(xarray.q_46_9)={vdd} v(xarray.qb_46_10)={vdd} v(xarray.q_46_11)={vdd} v(xarray.qb_46_12)={vdd} v(xarray.q_46_13)={vdd} v(xarray.qb_46_14)={vdd} v(xarray.q_46_15)={vdd}
.ic v(xarray.q_47_0)={vdd} v(xarray.qb_47_1)={vdd} v(xarray.q_47_2)={vdd} v(xarray.qb_47_3)={vdd} v(xarray.q_47_4)={vdd} v(xarray.qb_47_5)={vdd} v(xarray.q_47_6)={vdd} v(xarray.qb_47_7)={vdd}
.ic v(xarray.q_47_8)={vdd} v(xarray.qb_47_9)={vdd} v(xarray.q_47_10)={vdd} v(xarray.qb_47_11)={vdd} v(xarray.q_47_12)={vdd} v(xarray.qb_47_13)={vdd} v(xarray.q_47_14)={vdd} v(xarray.qb_47_15)={vdd}
.ic v(xarray.qb_48_0)={vdd} v(xarray.q_48_1)={vdd} v(xarray.qb_48_2)={vdd} v(xarray.q_48_3)={vdd} v(xarray.qb_48_4)={vdd} v(xarray.q_48_5)={vdd} v(xarray.qb_48_6)={vdd} v(xarray.q_48_7)={vdd}
.ic v(xarray.qb_48_8)={vdd} v(xarray.q_48_9)={vdd} v(xarray.qb_48_10)={vdd} v(xarray.q_48_11)={vdd} v(xarray.qb_48_12)={vdd} v(xarray.q_48_13)={vdd} v(xarray.qb_48_14)={vdd} v(xarray.q_48_15)={vdd}
.ic v(xarray.q_49_0)={vdd} v(xarray.qb_49_1)={vdd} v(xarray.q_49_2)={vdd} v(xarray.qb_49_3)={vdd} v(xarray.q_49_4)={vdd} v(xarray.qb_49_5)={vdd} v(xarray.q_49_6)={vdd} v(xarray.qb_49_7)={vdd}
.ic v(xarray.q_49_8)={vdd} v(xarray.qb_49_9)={vdd} v(xarray.q_49_10)={vdd} v(xarray.qb_49_11)={vdd} v(xarray.q_49_12)={vdd} v(xarray.qb_49_13)={vdd} v(xarray.q_49_14)={vdd} v(xarray.qb_49_15)={vdd}
.ic v(xarray.qb_50_0)={vdd} v(xarray.q_50_1)={vdd} v(xarray.qb_50_2)={vdd} v(xarray.q_50_3)={vdd} v(xarray.qb_50_4)={vdd} v(xarray.q_50_5)={vdd} v(xarray.qb_50_6)={vdd} v(xarray.q_50_7)={vdd}
.ic v(xarray.qb_50_8)={vdd} v(xarray.q_50_9)={vdd} v(xarray.qb_50_10)={vdd} v(xarray.q_50_11)={vdd} v(xarray.qb_50_12)={vdd} v(xarray.q_50_13)={vdd} v(xarray.qb_50_14)={vdd} v(xarray.q_50_15)={vdd}
.ic v(xarray.q_51_0)={vdd} v(xarray.qb_51_1)={vdd} v(xarray.q_51_2)={vdd} v(xarray.qb_51_3)={vdd} v(xarray.q_51_4)={vdd} v(xarray.qb_51_5)={vdd} v(xarray.q_51_6)={vdd} v(xarray.qb_51_7)={vdd}
.ic v(xarray.q_51_8)={vdd} v(xarray.qb_51_9)={vdd} v(xarray.q_51_10)={vdd} v(xarray.qb_51_11)={vdd} v(xarray.q_51_12)={vdd} v(xarray.qb_51_13)={vdd} v(xarray.q_51_14)={vdd} v(xarray.qb_51_15)={vdd}
.ic v(xarray.qb_52_0)={vdd} v(xarray.q_52_1)={vdd} v(xarray.qb_52_2)={vdd} v(xarray.q_52_3)={vdd} v(xarray.qb_52_4)={vdd} v(xarray.q_52_5)={vdd} v(xarray.qb_52_6)={vdd} v(xarray.q_52_7)={vdd}
.ic v(xarray.qb_52_8)={vdd} v(xarray.q_52_9)={vdd} v(xarray.qb_52_10)={vdd} v(xarray.q_52_11)={vdd} v(xarray.qb_52_12)={vdd} v(xarray.q_52_13)={vdd} v(xarray.qb_52_14)={vdd} v(xarray.q_52_15)={vdd}
.ic v(xarray.q_53_0)={vdd} v(xarray.qb_53_1)={vdd} v(xarray.q_53_2)={vdd} v(xarray.qb_53_3)={vdd} v(xarray.q_53_4)={vdd} v(xarray.qb_53_5)={vdd} v(xarray.q_53_6)={vdd} v(xarray.qb_53_7)={vdd}
.ic v(xarray.q_53_8)={vdd} v(xarray.qb_53_9)={vdd} v(xarray.q_53_10)={vdd} v(xarray.qb_53_11)={vdd} v(xarray.q_53_12)={vdd} v(xarray.qb_53_13)={vdd} v(xarray.q_53_14)={vdd} v(xarray.qb_53_15)={vdd}
.ic v(xarray.qb_54_0)={vdd} v(xarray.q_54_1)={vdd} v(xarray.qb_54_2)={vdd} v(xarray.q_54_3)={vdd} v(xarray.qb_54_4)={vdd} v(xarray.q_54_5)={vdd} v(xarray.qb_54_6)={vdd} v(xarray.q_54_7)={vdd}
.ic v(xarray.qb_54_8)={vdd} v(xarray.q_54_9)={vdd} v(xarray.qb_54_10)={vdd} v(xarray.q_54_11)={vdd} v(xarray.qb_54_12)={vdd} v(xarray.q_54_13)={vdd} v(xarray.qb_54_14)={vdd} v(xarray.q_54_15)={vdd}
.ic v(xarray.q_55_0)={vdd} v(xarray.qb_55_1)={vdd} v(xarray.q_55_2)={vdd} v(xarray.qb_55_3)={vdd} v(xarray.q_55_4)={vdd} v(xarray.qb_55_5)={vdd} v(xarray.q_55_6)={vdd} v(xarray.qb_55_7)={vdd}
.ic v(xarray.q_55_8)={vdd} v(xarray.qb_55_9)={vdd} v(xarray.q_55_10)={vdd} v(xarray.qb_55_11)={vdd} v(xarray.q_55_12)={vdd} v(xarray.qb_55_13)={vdd} v(xarray.q_55_14)={vdd} v(xarray.qb_55_15)={vdd}
.ic v(xarray.qb_56_0)={vdd} v(xarray.q_56_1)={vdd} v(xarray.qb_56_2)={vdd} v(xarray.q_56_3)={vdd} v(xarray.qb_56_4)={vdd} v(xarray.q_56_5)={vdd} v(xarray.qb_56_6)={vdd} v(xarray.q_56_7)={vdd}
.ic v(xarray.qb_56_8)={vdd} v(xarray.q_56_9)={vdd} v(xarray.qb_56_10)={vdd} v(xarray.q_56_11)={vdd} v(xarray.qb_56_12)={vdd} v(xarray.q_56_13)={vdd} v(xarray.qb_56_14)={vdd} v(xarray.q_56_15)={vdd}
.ic v(xarray.q_57_0)={vdd} v(xarray.qb_57_1)={vdd} v(xarray.q_57_2)={vdd} v(xarray.qb_57_3)={vdd} v(xarray.q_57_4)={vdd} v(xarray.qb_57_5)={vdd} v(xarray.q_57_6)={vdd} v(xarray.qb_57_7)={vdd}
.ic v(xarray.q_57_8)={vdd} v(xarray.qb_57_9)={vdd} v(xarray.q_57_10)={vdd} v(xarray.qb_57_11)={vdd} v(xarray.q_57_12)={vdd} v(xarray.qb_57_13)={vdd} v(xarray.q_57_14)={vdd} v(xarray.qb_57_15)={vdd}
.ic v(xarray.qb_58_0)={vdd} v(xarray.q_58_1)={vdd} v(xarray.qb_58_2)={vdd} v(xarray.q_58_3)={vdd} v(xarray.qb_58_4)={vdd} v(xarray.q_58_5)={vdd} v(xarray.qb_58_6)={vdd} v(xarray.q_58_7)={vdd}
.ic v(xarray.qb_58_8)={vdd} v(xarray.q_58_9)={vdd} v(xarray.qb_58_10)={vdd} v(xarray.q_58_11)={vdd} v(xarray.qb_58_12)={vdd} v(xarray.q_58_13)={vdd} v(xarray.qb_58_14)={vdd} v(xarray.q_58_15)={vdd}
.ic v(xarray.q_59_0)={vdd} v(xarray.qb_59_1)={vdd} v(xarray.q_59_2)={vdd} v(xarray.qb_59_3)={vdd} v(xarray.q_59_4)={vdd} v(xarray.qb_59_5)={vdd} v(xarray.q_59_6)={vdd} v(xarray.qb_59_7)={vdd}
.ic v(xarray.q_59_8)={vdd} v(xarray.qb_59_9)={vdd} v(xarray.q_59_10)={vdd} v(xarray.qb_59_11)={vdd} v(xarray.q_59_12)={vdd} v(xarray.qb_59_13)={vdd} v(xarray.q_59_14)={vdd} v(xarray.qb_59_15)={vdd}
.ic v(xarray.qb_60_0)={vdd} v(xarray.q_60_1)={vdd} v(xarray.qb_60_2)={vdd} v(xarray.q_60_3)={vdd} v(xarray.qb_60_4)={vdd} v(xarray.q_60_5)={vdd} v(xarray.qb_60_6)={vdd} v(xarray.q_60_7)={vdd}
.ic v(xarray.qb_60_8)={vdd} v(xarray.q_60_9)={vdd} v(xarray.qb_60_10)={vdd} v(xarray.q_60_11)={vdd} v(xarray.qb_60_12)={vdd} v(xarray.q_60_13)={vdd} v(xarray.qb_60_14)={vdd} v(xarray.q_60_15)={vdd}
.ic v(xarray.q_61_0)={vdd} v(xarray.qb_61_1)={vdd} v(xarray.q_61_2)={vdd} v(xarray.qb_61_3)={vdd} v(xarray.q_61_4)={vdd} v(xarray.qb_61_5)={vdd} v(xarray.q_61_6)={vdd} v(xarray.qb_61_7)={vdd}
.ic v(xarray.q_61_8)={vdd} v(xarray.qb_61_9)={vdd} v(xarray.q_61_10)={vdd} v(xarray.qb_61_11)={vdd} v(xarray.q_61_12)={vdd} v(xarray.qb_61_13)={vdd} v(xarray.q_61_14)={vdd} v(xarray.qb_61_15)={vdd}
.ic v(xarray.qb_62_0)={vdd} v(xarray.q_62_1)={vdd} v(xarray.qb_62_2)={vdd} v(xarray.q_62_3)={vdd} v(xarray.qb_62_4)={vdd} v(xarray.q_62_5)={vdd} v(xarray.qb_62_6)={vdd} v(xarray.q_62_7)={vdd}
.ic v(xarray.qb_62_8)={vdd} v(xarray.q_62_9)={vdd} v(xarray.qb_62_10)={vdd} v(xarray.q_62_11)={vdd} v(xarray.qb_62_12)={vdd} v(xarray.q_62_13)={vdd} v(xarray.qb_62_14)={vdd} v(xarray.q_62_15)={vdd}
.ic v(xarray.q_63_0)={vdd} v(xarray.qb_63_1)={vdd} v(xarray.q_63_2)={vdd} v(xarray.qb_63_3)={vdd} v(xarray.q_63_4)={vdd} v(xarray.qb_63_5)={vdd} v(xarray.q_63_6)={vdd} v(xarray.qb_63_7)={vdd}
.ic v(xarray.q_63_8)={vdd} v(xarray.qb_63_9)={vdd} v(xarray.q_63_10)={vdd} v(xarray.qb_63_11)={vdd} v(xarray.q_63_12)={vdd} v(xarray.qb_63_13)={vdd} v(xarray.q_63_14)={vdd} v(xarray.qb_63_15)={vdd}

* bitline driver, an inverter that can let go of its line
* Ten times the 16-row bench's widths. The 58 rows written at once hold each line against 58
* pull-ups on one side and 58 access devices on the other; with the 16-row bench's 1.2u and
* 0.8u, 1856 of 2784 checks of those cells read wrong at ss (cells started balanced). The
* enable devices sit next to the line, so that a released line carries only their drains,
* not the stack's inner node.
.subckt array_line_driver in out en en_b vdd vss
xp1 p1  in   vdd vdd sg13_lv_pmos w=12u l=0.13u
xp2 out en_b p1  vdd sg13_lv_pmos w=12u l=0.13u
xn2 out en   n1  vss sg13_lv_nmos w=8u l=0.13u
xn1 n1  in   vss vss sg13_lv_nmos w=8u l=0.13u
.ends

* word-line driver, as in the row decoder
.subckt array_wl_driver in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1.6u l=0.2u
xn out in vss vss sg13_lv_nmos w=0.4u l=0.13u
.ends

* release the bitlines while a read's word line is on
* en is low only in read cycles, from 1 to 4 ns, so a NAND of the two sources makes it. The
* NAND and the inverter after it are ten times the 16-row bench's, as the drivers' gates are.
vread_phase read_phase 0 pwl(0 0 35.1n 0 35.2n {vdd} 50.1n {vdd} 50.2n 0 55.1n 0 55.2n {vdd}
+ 70.1n {vdd} 70.2n 0 100.1n 0 100.2n {vdd} 115.1n {vdd} 115.2n 0 120.1n 0 120.2n {vdd}
+ 135.1n {vdd} 135.2n 0)
vevaluate evaluate 0 pulse(0 {vdd} 1n 0.1n 0.1n 2.9n 5n)
xnand_p1 en read_phase vdd vdd sg13_lv_pmos w=6u l=0.13u
xnand_p2 en evaluate   vdd vdd sg13_lv_pmos w=6u l=0.13u
xnand_n1 en read_phase nand_n 0 sg13_lv_nmos w=6u l=0.13u
xnand_n2 nand_n evaluate 0 0 sg13_lv_nmos w=6u l=0.13u
xen_b_p en_b en vdd vdd sg13_lv_pmos w=11.2u l=0.13u
xen_b_n en_b en 0 0 sg13_lv_nmos w=7.4u l=0.13u

* data, one waveform for each parity of row and column
* A driver input high pulls its line low. data_x is high when a write stores the odd rows'
* checkerboard data, data_y when it stores the even rows'. Both are low in reads, so every
* line precharges to the supply.
vdata_x data_x 0 pwl(0 0 5.2n 0 5.3n {vdd} 15.2n {vdd} 15.3n 0 25.2n 0 25.3n {vdd} 35.2n {vdd}
+ 35.3n 0 70.2n 0 70.3n {vdd} 75.2n {vdd} 75.3n 0 85.2n 0 85.3n {vdd} 95.2n {vdd} 95.3n 0
+ 115.2n 0 115.3n {vdd} 120.2n {vdd} 120.3n 0)
vdata_y data_y 0 pwl(0 0 0.2n 0 0.3n {vdd} 5.2n {vdd} 5.3n 0 15.2n 0 15.3n {vdd} 25.2n {vdd}
+ 25.3n 0 50.2n 0 50.3n {vdd} 55.2n {vdd} 55.3n 0 75.2n 0 75.3n {vdd} 85.2n {vdd} 85.3n 0
+ 95.2n 0 95.3n {vdd} 100.2n {vdd} 100.3n 0)

* bl of even columns and blb of odd ones take data_x, the others data_y
xdrive_bl0 data_x bl0 en en_b vdd 0 array_line_driver
xdrive_blb0 data_y blb0 en en_b vdd 0 array_line_driver
xdrive_bl1 data_y bl1 en en_b vdd 0 array_line_driver
xdrive_blb1 data_x blb1 en en_b vdd 0 array_line_driver
xdrive_bl2 data_x bl2 en en_b vdd 0 array_line_driver
xdrive_blb2 data_y blb2 en en_b vdd 0 array_line_driver
xdrive_bl3 data_y bl3 en en_b vdd 0 array_line_driver
xdrive_blb3 data_x blb3 en en_b vdd 0 array_line_driver
xdrive_bl4 data_x bl4 en en_b vdd 0 array_line_driver
xdrive_blb4 data_y blb4 en en_b vdd 0 array_line_driver
xdrive_bl5 data_y bl5 en en_b vdd 0 array_line_driver
xdrive_blb5 data_x blb5 en en_b vdd 0 array_line_driver
xdrive_bl6 data_x bl6 en en_b vdd 0 array_line_driver
xdrive_blb6 data_y blb6 en en_b vdd 0 array_line_driver
xdrive_bl7 data_y bl7 en en_b vdd 0 array_line_driver
xdrive_blb7 data_x blb7 en en_b vdd 0 array_line_driver
xdrive_bl8 data_x bl8 en en_b vdd 0 array_line_driver
xdrive_blb8 data_y blb8 en en_b vdd 0 array_line_driver
xdrive_bl9 data_y bl9 en en_b vdd 0 array_line_driver
xdrive_blb9 data_x blb9 en en_b vdd 0 array_line_driver
xdrive_bl10 data_x bl10 en en_b vdd 0 array_line_driver
xdrive_blb10 data_y blb10 en en_b vdd 0 array_line_driver
xdrive_bl11 data_y bl11 en en_b vdd 0 array_line_driver
xdrive_blb11 data_x blb11 en en_b vdd 0 array_line_driver
xdrive_bl12 data_x bl12 en en_b vdd 0 array_line_driver
xdrive_blb12 data_y blb12 en en_b vdd 0 array_line_driver
xdrive_bl13 data_y bl13 en en_b vdd 0 array_line_driver
xdrive_blb13 data_x blb13 en en_b vdd 0 array_line_driver
xdrive_bl14 data_x bl14 en en_b vdd 0 array_line_driver
xdrive_blb14 data_y blb14 en en_b vdd 0 array_line_driver
xdrive_bl15 data_y bl15 en en_b vdd 0 array_line_driver
xdrive_blb15 data_x blb15 en en_b vdd 0 array_line_driver

* word lines of the six rows read, a 1.5 ns pulse in each of their cycles
* Each source is the inverse of its line.
vwl0 wl_in0 0 pwl(0 {vdd} 1n {vdd} 1.1n 0 2.5n 0 2.6n {vdd} 36n {vdd} 36.1n 0 37.5n 0
+ 37.6n {vdd} 71n {vdd} 71.1n 0 72.5n 0 72.6n {vdd} 101n {vdd} 101.1n 0 102.5n 0 102.6n {vdd})
xwl0 wl_in0 wl0 vdd 0 array_wl_driver
vwl1 wl_in1 0 pwl(0 {vdd} 6n {vdd} 6.1n 0 7.5n 0 7.6n {vdd} 56n {vdd} 56.1n 0 57.5n 0
+ 57.6n {vdd} 76n {vdd} 76.1n 0 77.5n 0 77.6n {vdd} 121n {vdd} 121.1n 0 122.5n 0 122.6n {vdd})
xwl1 wl_in1 wl1 vdd 0 array_wl_driver
vwl31 wl_in31 0 pwl(0 {vdd} 11n {vdd} 11.1n 0 12.5n 0 12.6n {vdd} 61n {vdd} 61.1n 0 62.5n 0
+ 62.6n {vdd} 81n {vdd} 81.1n 0 82.5n 0 82.6n {vdd} 126n {vdd} 126.1n 0 127.5n 0 127.6n {vdd})
xwl31 wl_in31 wl31 vdd 0 array_wl_driver
vwl32 wl_in32 0 pwl(0 {vdd} 16n {vdd} 16.1n 0 17.5n 0 17.6n {vdd} 41n {vdd} 41.1n 0 42.5n 0
+ 42.6n {vdd} 86n {vdd} 86.1n 0 87.5n 0 87.6n {vdd} 106n {vdd} 106.1n 0 107.5n 0 107.6n {vdd})
xwl32 wl_in32 wl32 vdd 0 array_wl_driver
vwl62 wl_in62 0 pwl(0 {vdd} 21n {vdd} 21.1n 0 22.5n 0 22.6n {vdd} 46n {vdd} 46.1n 0 47.5n 0
+ 47.6n {vdd} 91n {vdd} 91.1n 0 92.5n 0 92.6n {vdd} 111n {vdd} 111.1n 0 112.5n 0 112.6n {vdd})
xwl62 wl_in62 wl62 vdd 0 array_wl_driver
vwl63 wl_in63 0 pwl(0 {vdd} 26n {vdd} 26.1n 0 27.5n 0 27.6n {vdd} 66n {vdd} 66.1n 0 67.5n 0
+ 67.6n {vdd} 96n {vdd} 96.1n 0 97.5n 0 97.6n {vdd} 131n {vdd} 131.1n 0 132.5n 0 132.6n {vdd})
xwl63 wl_in63 wl63 vdd 0 array_wl_driver

* word lines of the 58 other rows, each with its own driver, raised together
vwl_rest wl_in_rest 0 pwl(0 {vdd} 31n {vdd} 31.1n 0 32.5n 0 32.6n {vdd} 51n {vdd} 51.1n 0
+ 52.5n 0 52.6n {vdd} 116n {vdd} 116.1n 0 117.5n 0 117.6n {vdd})
xwl2 wl_in_rest wl2 vdd 0 array_wl_driver
xwl3 wl_in_rest wl3 vdd 0 array_wl_driver
xwl4 wl_in_rest wl4 vdd 0 array_wl_driver
xwl5 wl_in_rest wl5 vdd 0 array_wl_driver
xwl6 wl_in_rest wl6 vdd 0 array_wl_driver
xwl7 wl_in_rest wl7 vdd 0 array_wl_driver
xwl8 wl_in_rest wl8 vdd 0 array_wl_driver
xwl9 wl_in_rest wl9 vdd 0 array_wl_driver
xwl10 wl_in_rest wl10 vdd 0 array_wl_driver
xwl11 wl_in_rest wl11 vdd 0 array_wl_driver
xwl12 wl_in_rest wl12 vdd 0 array_wl_driver
xwl13 wl_in_rest wl13 vdd 0 array_wl_driver
xwl14 wl_in_rest wl14 vdd 0 array_wl_driver
xwl15 wl_in_rest wl15 vdd 0 array_wl_driver
xwl16 wl_in_rest wl16 vdd 0 array_wl_driver
xwl17 wl_in_rest wl17 vdd 0 array_wl_driver
xwl18 wl_in_rest wl18 vdd 0 array_wl_driver
xwl19 wl_in_rest wl19 vdd 0 array_wl_driver
xwl20 wl_in_rest wl20 vdd 0 array_wl_driver
xwl21 wl_in_rest wl21 vdd 0 array_wl_driver
xwl22 wl_in_rest wl22 vdd 0 array_wl_driver
xwl23 wl_in_rest wl23 vdd 0 array_wl_driver
xwl24 wl_in_rest wl24 vdd 0 array_wl_driver
xwl25 wl_in_rest wl25 vdd 0 array_wl_driver
xwl26 wl_in_rest wl26 vdd 0 array_wl_driver
xwl27 wl_in_rest wl27 vdd 0 array_wl_driver
xwl28 wl_in_rest wl28 vdd 0 array_wl_driver
xwl29 wl_in_rest wl29 vdd 0 array_wl_driver
xwl30 wl_in_rest wl30 vdd 0 array_wl_driver
xwl33 wl_in_rest wl33 vdd 0 array_wl_driver
xwl34 wl_in_rest wl34 vdd 0 array_wl_driver
xwl35 wl_in_rest wl35 vdd 0 array_wl_driver
xwl36 wl_in_rest wl36 vdd 0 array_wl_driver
xwl37 wl_in_rest wl37 vdd 0 array_wl_driver
xwl38 wl_in_rest wl38 vdd 0 array_wl_driver
xwl39 wl_in_rest wl39 vdd 0 array_wl_driver
xwl40 wl_in_rest wl40 vdd 0 array_wl_driver
xwl41 wl_in_rest wl41 vdd 0 array_wl_driver
xwl42 wl_in_rest wl42 vdd 0 array_wl_driver
xwl43 wl_in_rest wl43 vdd 0 array_wl_driver
xwl44 wl_in_rest wl44 vdd 0 array_wl_driver
xwl45 wl_in_rest wl45 vdd 0 array_wl_driver
xwl46 wl_in_rest wl46 vdd 0 array_wl_driver
xwl47 wl_in_rest wl47 vdd 0 array_wl_driver
xwl48 wl_in_rest wl48 vdd 0 array_wl_driver
xwl49 wl_in_rest wl49 vdd 0 array_wl_driver
xwl50 wl_in_rest wl50 vdd 0 array_wl_driver
xwl51 wl_in_rest wl51 vdd 0 array_wl_driver
xwl52 wl_in_rest wl52 vdd 0 array_wl_driver
xwl53 wl_in_rest wl53 vdd 0 array_wl_driver
xwl54 wl_in_rest wl54 vdd 0 array_wl_driver
xwl55 wl_in_rest wl55 vdd 0 array_wl_driver
xwl56 wl_in_rest wl56 vdd 0 array_wl_driver
xwl57 wl_in_rest wl57 vdd 0 array_wl_driver
xwl58 wl_in_rest wl58 vdd 0 array_wl_driver
xwl59 wl_in_rest wl59 vdd 0 array_wl_driver
xwl60 wl_in_rest wl60 vdd 0 array_wl_driver
xwl61 wl_in_rest wl61 vdd 0 array_wl_driver

.csparam supply = {vdd}

.options klu

.control
set num_threads=1
foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  save bl{$column} blb{$column}
end
tran 200p 136n

let last = length(time) - 1
if time[last] lt 135.9e-9
  echo "transient stopped early"
  quit 1
end

* list the reads, cycle and row, the inverse from the seventh on
compose read_cycle values 7 8 9 11 12 13 20 21 22 24 25 26
compose read_row values 0 32 62 1 31 63 0 32 62 1 31 63

* sample every read, signed so that a right read is positive
* Every result starts at -10 V, since a failed meas keeps its last value.
let wrong = 0
let smallest = 10
let reads = 0
let index = 0
while index lt 12
  let sample = read_cycle[index] * 5e-9 + 2.45e-9
  let row = read_row[index]
  foreach column 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
    let high = -10
    let low = -10
    meas tran high find v(bl{$column}) at=$&sample > /dev/null
    meas tran low find v(blb{$column}) at=$&sample > /dev/null
    if (high lt -5) | (low lt -5)
      echo "no sample of column $column at $&sample"
      quit 1
    end
    let one = ((row + $column) % 2) eq 0
    if index ge 6
      let one = 1 - one
    end
    let split = high - low
    if one eq 0
      let split = low - high
    end
    if split le 0
      let wrong = wrong + 1
    end
    if split lt smallest
      let smallest = split
    end
    let reads = reads + 1
  end
  let index = index + 1
end
echo "reads = $&reads"
if reads ne 192
  echo "expected 192 reads"
  quit 1
end
let smallest_split_mv = 1000 * smallest
echo "wrong_bits = $&wrong"
echo "smallest_split_mv = $&smallest_split_mv"
.endc
