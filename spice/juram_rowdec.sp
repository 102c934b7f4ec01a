* JURAM row decoder
.subckt juram_rowdec a0 a1 a2 a3 wl_en hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 vdd vddp vss vss_clamp

* Every PMOS source is on the gated rail vddp and every n-well on vdd, so a word line clamped
* in retention has no pull-up left to fight its clamp.

* invert the address
* Small devices are enough, since the address settles 1.25 ns before wl_en. PMOS devices that
* can sit off while idle are 0.2 um long, which quarters their leakage at ff and 85 C and keeps two
* thirds of the drive at ss. Longer NMOS would leak more, so every NMOS stays at 0.13 um.
xpa0b a0_b a0 vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna0b a0_b a0   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa0t a0_t a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna0t a0_t a0_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa1b a1_b a1 vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna1b a1_b a1   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa1t a1_t a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna1t a1_t a1_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa2b a2_b a2 vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna2b a2_b a2   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa2t a2_t a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna2t a2_t a2_b vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa3b a3_b a3 vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna3b a3_b a3   vss vss sg13_lv_nmos w=0.15u l=0.13u
xpa3t a3_t a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.2u
xna3t a3_t a3_b vss vss sg13_lv_nmos w=0.15u l=0.13u

* decode the low pair with wl_en
* wl_en arrives last, so it takes the top of the stack.
xplow0e low0_b wl_en vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow01 low0_b a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow00 low0_b a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow0e low0_b  wl_en low0_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow01 low0_n1 a1_b  low0_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow00 low0_n2 a0_b  vss vss sg13_lv_nmos w=0.6u l=0.13u
xplow1e low1_b wl_en vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow11 low1_b a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow10 low1_b a0_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow1e low1_b  wl_en low1_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow11 low1_n1 a1_b  low1_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow10 low1_n2 a0_t  vss vss sg13_lv_nmos w=0.6u l=0.13u
xplow2e low2_b wl_en vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow21 low2_b a1_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow20 low2_b a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow2e low2_b  wl_en low2_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow21 low2_n1 a1_t  low2_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow20 low2_n2 a0_b  vss vss sg13_lv_nmos w=0.6u l=0.13u
xplow3e low3_b wl_en vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow31 low3_b a1_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow30 low3_b a0_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow3e low3_b  wl_en low3_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow31 low3_n1 a1_t  low3_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnlow30 low3_n2 a0_t  vss vss sg13_lv_nmos w=0.6u l=0.13u

* drive the low lines
* Each line carries four row NAND inputs and its wire, and its rise is on the wl_en path.
* Every low line idles low, so the PMOS is long.
xplow0 low0 low0_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnlow0 low0 low0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xplow1 low1 low1_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnlow1 low1 low1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xplow2 low2 low2_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnlow2 low2 low2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xplow3 low3 low3_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnlow3 low3 low3_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* decode the high pair
xphigh01 high0_b a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh00 high0_b a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh01 high0_b  a3_b high0_n1 vss sg13_lv_nmos w=0.4u l=0.13u
xnhigh00 high0_n1 a2_b vss vss sg13_lv_nmos w=0.4u l=0.13u
xphigh11 high1_b a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh10 high1_b a2_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh11 high1_b  a3_b high1_n1 vss sg13_lv_nmos w=0.4u l=0.13u
xnhigh10 high1_n1 a2_t vss vss sg13_lv_nmos w=0.4u l=0.13u
xphigh21 high2_b a3_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh20 high2_b a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh21 high2_b  a3_t high2_n1 vss sg13_lv_nmos w=0.4u l=0.13u
xnhigh20 high2_n1 a2_b vss vss sg13_lv_nmos w=0.4u l=0.13u
xphigh31 high3_b a3_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh30 high3_b a2_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh31 high3_b  a3_t high3_n1 vss sg13_lv_nmos w=0.4u l=0.13u
xnhigh30 high3_n1 a2_t vss vss sg13_lv_nmos w=0.4u l=0.13u

* drive the high lines
* Off the wl_en path, so smaller. Three of the four lines idle low, so the PMOS is long.
xphigh0 high0 high0_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xnhigh0 high0 high0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xphigh1 high1 high1_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xnhigh1 high1 high1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xphigh2 high2 high2_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xnhigh2 high2 high2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xphigh3 high3 high3_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xnhigh3 high3 high3_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* load the line wire
* Estimated until drawn: 16 rows at about 2 um, Metal2 at 0.12 fF/um, so 4 fF a line.
cwlow0  low0  vss 4f
cwlow1  low1  vss 4f
cwlow2  low2  vss 4f
cwlow3  low3  vss 4f
cwhigh0 high0 vss 4f
cwhigh1 high1 vss 4f
cwhigh2 high2 vss 4f
cwhigh3 high3 vss 4f

* decode and drive each row
* The low line arrives last, so it takes the top of the stack. The driver PMOS idles off, so it
* is long, and at 1.6 um it keeps wl_en to word line within 0.46 ns at ss with the drawn array's
* 28 fF a line. The driver NMOS only discharges the line after wl_en falls, so 0.4 um is enough.
* row 0
xprow0l row0_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow0h row0_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow0l row0_b  low0  row0_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow0h row0_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl0 wl0 row0_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl0 wl0 row0_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 1
xprow1l row1_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow1h row1_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow1l row1_b  low1  row1_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow1h row1_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl1 wl1 row1_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl1 wl1 row1_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 2
xprow2l row2_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow2h row2_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow2l row2_b  low2  row2_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow2h row2_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl2 wl2 row2_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl2 wl2 row2_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 3
xprow3l row3_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow3h row3_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow3l row3_b  low3  row3_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow3h row3_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl3 wl3 row3_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl3 wl3 row3_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 4
xprow4l row4_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow4h row4_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow4l row4_b  low0  row4_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow4h row4_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl4 wl4 row4_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl4 wl4 row4_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 5
xprow5l row5_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow5h row5_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow5l row5_b  low1  row5_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow5h row5_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl5 wl5 row5_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl5 wl5 row5_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 6
xprow6l row6_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow6h row6_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow6l row6_b  low2  row6_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow6h row6_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl6 wl6 row6_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl6 wl6 row6_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 7
xprow7l row7_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow7h row7_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow7l row7_b  low3  row7_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow7h row7_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl7 wl7 row7_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl7 wl7 row7_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 8
xprow8l row8_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow8h row8_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow8l row8_b  low0  row8_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow8h row8_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl8 wl8 row8_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl8 wl8 row8_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 9
xprow9l row9_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow9h row9_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow9l row9_b  low1  row9_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow9h row9_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl9 wl9 row9_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl9 wl9 row9_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 10
xprow10l row10_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow10h row10_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow10l row10_b  low2  row10_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow10h row10_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl10 wl10 row10_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl10 wl10 row10_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 11
xprow11l row11_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow11h row11_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow11l row11_b  low3  row11_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow11h row11_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl11 wl11 row11_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl11 wl11 row11_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 12
xprow12l row12_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow12h row12_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow12l row12_b  low0  row12_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow12h row12_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl12 wl12 row12_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl12 wl12 row12_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 13
xprow13l row13_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow13h row13_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow13l row13_b  low1  row13_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow13h row13_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl13 wl13 row13_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl13 wl13 row13_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 14
xprow14l row14_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow14h row14_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow14l row14_b  low2  row14_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow14h row14_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl14 wl14 row14_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl14 wl14 row14_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 15
xprow15l row15_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow15h row15_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow15l row15_b  low3  row15_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow15h row15_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl15 wl15 row15_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl15 wl15 row15_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* clamp every word line through retention
* The clamps have a ground pin of their own, so that a bench can read their current.
xclamp0  wl0  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u   ;* thick oxide: no gate current while on
xclamp1  wl1  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp2  wl2  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp3  wl3  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp4  wl4  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp5  wl5  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp6  wl6  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp7  wl7  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp8  wl8  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp9  wl9  hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp10 wl10 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp11 wl11 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp12 wl12 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp13 wl13 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp14 wl14 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp15 wl15 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
.ends
