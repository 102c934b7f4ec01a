* JURAM 64-row decoder
.subckt juram_rowdec6 a0 a1 a2 a3 a4 a5 wl_en hold wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11
+ wl12 wl13 wl14 wl15 wl16 wl17 wl18 wl19 wl20 wl21 wl22 wl23 wl24 wl25 wl26 wl27 wl28 wl29 wl30
+ wl31 wl32 wl33 wl34 wl35 wl36 wl37 wl38 wl39 wl40 wl41 wl42 wl43 wl44 wl45 wl46 wl47 wl48 wl49
+ wl50 wl51 wl52 wl53 wl54 wl55 wl56 wl57 wl58 wl59 wl60 wl61 wl62 wl63 vdd vddp vss vss_clamp

* Every PMOS source is on the gated rail vddp and every n-well on vdd, so a word line clamped
* in retention has no pull-up left to fight its clamp.

* invert the address
* Each true and complement line feeds four predecode gates, so the inverters are twice the 16-word
* decoder's, which is ample for an address that leads wl_en by 1.25 ns. PMOS devices that can sit
* off while idle are 0.2 um long, which quarters their leakage at ff and 85 C. Longer NMOS would
* leak more, so every NMOS stays at 0.13 um.
xpa0b a0_b a0 vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna0b a0_b a0   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa0t a0_t a0_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna0t a0_t a0_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa1b a1_b a1 vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna1b a1_b a1   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa1t a1_t a1_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna1t a1_t a1_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa2b a2_b a2 vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna2b a2_b a2   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa2t a2_t a2_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna2t a2_t a2_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa3b a3_b a3 vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna3b a3_b a3   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa3t a3_t a3_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna3t a3_t a3_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa4b a4_b a4 vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna4b a4_b a4   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa4t a4_t a4_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna4t a4_t a4_b vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa5b a5_b a5 vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna5b a5_b a5   vss vss sg13_lv_nmos w=0.3u l=0.13u
xpa5t a5_t a5_b vddp vdd sg13_lv_pmos w=0.6u l=0.2u
xna5t a5_t a5_b vss vss sg13_lv_nmos w=0.3u l=0.13u

* decode the low group with wl_en
* wl_en arrives last, so it takes the top of the stack. The stack is four deep and drives a
* driver three times the 16-word decoder's, so the address devices are 3.2 um. The wl_en NMOS is
* held to 1.2 um because eight of them load wl_en, and a wider one slows the wl_en edge more than
* it speeds the stack. The wl_en PMOS alone lifts the selected output once wl_en falls, so it is
* 0.6 um, which brings the word line below a tenth of the supply within 1.5 ns at ss.
xplow0e low0_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow02 low0_b a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow01 low0_b a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow00 low0_b a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow0e low0_b  wl_en low0_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow02 low0_n1 a2_b  low0_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow01 low0_n2 a1_b  low0_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow00 low0_n3 a0_b  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow1e low1_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow12 low1_b a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow11 low1_b a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow10 low1_b a0_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow1e low1_b  wl_en low1_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow12 low1_n1 a2_b  low1_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow11 low1_n2 a1_b  low1_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow10 low1_n3 a0_t  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow2e low2_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow22 low2_b a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow21 low2_b a1_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow20 low2_b a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow2e low2_b  wl_en low2_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow22 low2_n1 a2_b  low2_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow21 low2_n2 a1_t  low2_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow20 low2_n3 a0_b  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow3e low3_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow32 low3_b a2_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow31 low3_b a1_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow30 low3_b a0_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow3e low3_b  wl_en low3_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow32 low3_n1 a2_b  low3_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow31 low3_n2 a1_t  low3_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow30 low3_n3 a0_t  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow4e low4_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow42 low4_b a2_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow41 low4_b a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow40 low4_b a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow4e low4_b  wl_en low4_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow42 low4_n1 a2_t  low4_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow41 low4_n2 a1_b  low4_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow40 low4_n3 a0_b  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow5e low5_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow52 low5_b a2_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow51 low5_b a1_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow50 low5_b a0_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow5e low5_b  wl_en low5_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow52 low5_n1 a2_t  low5_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow51 low5_n2 a1_b  low5_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow50 low5_n3 a0_t  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow6e low6_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow62 low6_b a2_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow61 low6_b a1_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow60 low6_b a0_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow6e low6_b  wl_en low6_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow62 low6_n1 a2_t  low6_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow61 low6_n2 a1_t  low6_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow60 low6_n3 a0_b  vss vss sg13_lv_nmos w=3.2u l=0.13u
xplow7e low7_b wl_en vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xplow72 low7_b a2_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow71 low7_b a1_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xplow70 low7_b a0_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnlow7e low7_b  wl_en low7_n1 vss sg13_lv_nmos w=1.2u l=0.13u
xnlow72 low7_n1 a2_t  low7_n2 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow71 low7_n2 a1_t  low7_n3 vss sg13_lv_nmos w=3.2u l=0.13u
xnlow70 low7_n3 a0_t  vss vss sg13_lv_nmos w=3.2u l=0.13u

* drive the low lines
* Each line carries eight row NAND inputs (about 9 fF) and 12 fF of wire, two and a half times
* the 16-word decoder's load, and its rise is on the wl_en path, so the PMOS is 4.8 um. The NMOS
* is 1.0 um so that the line is down before the next address. Every low line idles low, so the
* PMOS is long.
xplow0 low0 low0_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow0 low0 low0_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow1 low1 low1_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow1 low1 low1_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow2 low2 low2_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow2 low2 low2_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow3 low3 low3_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow3 low3 low3_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow4 low4 low4_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow4 low4 low4_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow5 low5 low5_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow5 low5 low5_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow6 low6 low6_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow6 low6 low6_b vss vss sg13_lv_nmos w=1.0u l=0.13u
xplow7 low7 low7_b vddp vdd sg13_lv_pmos w=4.8u l=0.2u
xnlow7 low7 low7_b vss vss sg13_lv_nmos w=1.0u l=0.13u

* decode the high group
xphigh02 high0_b a5_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh01 high0_b a4_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh00 high0_b a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh02 high0_b  a5_b high0_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh01 high0_n1 a4_b high0_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh00 high0_n2 a3_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh12 high1_b a5_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh11 high1_b a4_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh10 high1_b a3_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh12 high1_b  a5_b high1_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh11 high1_n1 a4_b high1_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh10 high1_n2 a3_t vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh22 high2_b a5_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh21 high2_b a4_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh20 high2_b a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh22 high2_b  a5_b high2_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh21 high2_n1 a4_t high2_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh20 high2_n2 a3_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh32 high3_b a5_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh31 high3_b a4_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh30 high3_b a3_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh32 high3_b  a5_b high3_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh31 high3_n1 a4_t high3_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh30 high3_n2 a3_t vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh42 high4_b a5_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh41 high4_b a4_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh40 high4_b a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh42 high4_b  a5_t high4_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh41 high4_n1 a4_b high4_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh40 high4_n2 a3_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh52 high5_b a5_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh51 high5_b a4_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh50 high5_b a3_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh52 high5_b  a5_t high5_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh51 high5_n1 a4_b high5_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh50 high5_n2 a3_t vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh62 high6_b a5_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh61 high6_b a4_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh60 high6_b a3_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh62 high6_b  a5_t high6_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh61 high6_n1 a4_t high6_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh60 high6_n2 a3_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh72 high7_b a5_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh71 high7_b a4_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xphigh70 high7_b a3_t vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnhigh72 high7_b  a5_t high7_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh71 high7_n1 a4_t high7_n2 vss sg13_lv_nmos w=0.6u l=0.13u
xnhigh70 high7_n2 a3_t vss vss sg13_lv_nmos w=0.6u l=0.13u

* drive the high lines
* Off the wl_en path, but with the low lines' 21 fF load, and a falling line must reach ground
* within the 1.25 ns set-up too, so 1.2 and 0.6 um. Seven of the eight lines idle low, so the PMOS
* is long.
xphigh0 high0 high0_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh0 high0 high0_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh1 high1 high1_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh1 high1 high1_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh2 high2 high2_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh2 high2 high2_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh3 high3 high3_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh3 high3 high3_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh4 high4 high4_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh4 high4 high4_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh5 high5 high5_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh5 high5 high5_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh6 high6 high6_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh6 high6 high6_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xphigh7 high7 high7_b vddp vdd sg13_lv_pmos w=1.2u l=0.2u
xnhigh7 high7 high7_b vss vss sg13_lv_nmos w=0.6u l=0.13u

* load the line wire
* Estimated until drawn: 64 rows over about 97 um, Metal2 at 0.12 fF/um, so 12 fF a line.
cwlow0  low0  vss 12f
cwlow1  low1  vss 12f
cwlow2  low2  vss 12f
cwlow3  low3  vss 12f
cwlow4  low4  vss 12f
cwlow5  low5  vss 12f
cwlow6  low6  vss 12f
cwlow7  low7  vss 12f
cwhigh0 high0 vss 12f
cwhigh1 high1 vss 12f
cwhigh2 high2 vss 12f
cwhigh3 high3 vss 12f
cwhigh4 high4 vss 12f
cwhigh5 high5 vss 12f
cwhigh6 high6 vss 12f
cwhigh7 high7 vss 12f

* decode and drive each row
* The low line arrives last, so it takes the top of the stack. Rows are those of the 16-word
* decoder: the driver PMOS idles off, so it is long, and 1.6 um drives the drawn array's 28 fF a
* line. The driver NMOS only discharges the line after wl_en falls, so 0.4 um is enough.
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
xprow4l row4_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow4h row4_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow4l row4_b  low4  row4_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow4h row4_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl4 wl4 row4_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl4 wl4 row4_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 5
xprow5l row5_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow5h row5_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow5l row5_b  low5  row5_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow5h row5_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl5 wl5 row5_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl5 wl5 row5_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 6
xprow6l row6_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow6h row6_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow6l row6_b  low6  row6_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow6h row6_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl6 wl6 row6_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl6 wl6 row6_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 7
xprow7l row7_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow7h row7_b  high0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow7l row7_b  low7  row7_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow7h row7_n1 high0 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl7 wl7 row7_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl7 wl7 row7_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 8
xprow8l row8_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow8h row8_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow8l row8_b  low0  row8_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow8h row8_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl8 wl8 row8_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl8 wl8 row8_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 9
xprow9l row9_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow9h row9_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow9l row9_b  low1  row9_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow9h row9_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl9 wl9 row9_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl9 wl9 row9_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 10
xprow10l row10_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow10h row10_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow10l row10_b  low2  row10_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow10h row10_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl10 wl10 row10_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl10 wl10 row10_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 11
xprow11l row11_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow11h row11_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow11l row11_b  low3  row11_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow11h row11_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl11 wl11 row11_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl11 wl11 row11_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 12
xprow12l row12_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow12h row12_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow12l row12_b  low4  row12_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow12h row12_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl12 wl12 row12_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl12 wl12 row12_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 13
xprow13l row13_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow13h row13_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow13l row13_b  low5  row13_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow13h row13_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl13 wl13 row13_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl13 wl13 row13_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 14
xprow14l row14_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow14h row14_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow14l row14_b  low6  row14_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow14h row14_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl14 wl14 row14_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl14 wl14 row14_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 15
xprow15l row15_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow15h row15_b  high1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow15l row15_b  low7  row15_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow15h row15_n1 high1 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl15 wl15 row15_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl15 wl15 row15_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 16
xprow16l row16_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow16h row16_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow16l row16_b  low0  row16_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow16h row16_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl16 wl16 row16_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl16 wl16 row16_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 17
xprow17l row17_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow17h row17_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow17l row17_b  low1  row17_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow17h row17_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl17 wl17 row17_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl17 wl17 row17_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 18
xprow18l row18_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow18h row18_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow18l row18_b  low2  row18_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow18h row18_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl18 wl18 row18_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl18 wl18 row18_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 19
xprow19l row19_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow19h row19_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow19l row19_b  low3  row19_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow19h row19_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl19 wl19 row19_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl19 wl19 row19_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 20
xprow20l row20_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow20h row20_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow20l row20_b  low4  row20_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow20h row20_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl20 wl20 row20_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl20 wl20 row20_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 21
xprow21l row21_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow21h row21_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow21l row21_b  low5  row21_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow21h row21_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl21 wl21 row21_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl21 wl21 row21_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 22
xprow22l row22_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow22h row22_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow22l row22_b  low6  row22_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow22h row22_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl22 wl22 row22_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl22 wl22 row22_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 23
xprow23l row23_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow23h row23_b  high2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow23l row23_b  low7  row23_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow23h row23_n1 high2 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl23 wl23 row23_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl23 wl23 row23_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 24
xprow24l row24_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow24h row24_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow24l row24_b  low0  row24_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow24h row24_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl24 wl24 row24_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl24 wl24 row24_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 25
xprow25l row25_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow25h row25_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow25l row25_b  low1  row25_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow25h row25_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl25 wl25 row25_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl25 wl25 row25_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 26
xprow26l row26_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow26h row26_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow26l row26_b  low2  row26_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow26h row26_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl26 wl26 row26_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl26 wl26 row26_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 27
xprow27l row27_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow27h row27_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow27l row27_b  low3  row27_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow27h row27_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl27 wl27 row27_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl27 wl27 row27_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 28
xprow28l row28_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow28h row28_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow28l row28_b  low4  row28_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow28h row28_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl28 wl28 row28_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl28 wl28 row28_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 29
xprow29l row29_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow29h row29_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow29l row29_b  low5  row29_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow29h row29_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl29 wl29 row29_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl29 wl29 row29_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 30
xprow30l row30_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow30h row30_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow30l row30_b  low6  row30_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow30h row30_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl30 wl30 row30_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl30 wl30 row30_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 31
xprow31l row31_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow31h row31_b  high3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow31l row31_b  low7  row31_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow31h row31_n1 high3 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl31 wl31 row31_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl31 wl31 row31_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 32
xprow32l row32_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow32h row32_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow32l row32_b  low0  row32_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow32h row32_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl32 wl32 row32_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl32 wl32 row32_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 33
xprow33l row33_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow33h row33_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow33l row33_b  low1  row33_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow33h row33_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl33 wl33 row33_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl33 wl33 row33_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 34
xprow34l row34_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow34h row34_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow34l row34_b  low2  row34_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow34h row34_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl34 wl34 row34_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl34 wl34 row34_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 35
xprow35l row35_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow35h row35_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow35l row35_b  low3  row35_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow35h row35_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl35 wl35 row35_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl35 wl35 row35_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 36
xprow36l row36_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow36h row36_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow36l row36_b  low4  row36_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow36h row36_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl36 wl36 row36_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl36 wl36 row36_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 37
xprow37l row37_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow37h row37_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow37l row37_b  low5  row37_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow37h row37_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl37 wl37 row37_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl37 wl37 row37_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 38
xprow38l row38_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow38h row38_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow38l row38_b  low6  row38_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow38h row38_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl38 wl38 row38_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl38 wl38 row38_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 39
xprow39l row39_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow39h row39_b  high4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow39l row39_b  low7  row39_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow39h row39_n1 high4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl39 wl39 row39_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl39 wl39 row39_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 40
xprow40l row40_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow40h row40_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow40l row40_b  low0  row40_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow40h row40_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl40 wl40 row40_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl40 wl40 row40_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 41
xprow41l row41_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow41h row41_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow41l row41_b  low1  row41_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow41h row41_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl41 wl41 row41_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl41 wl41 row41_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 42
xprow42l row42_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow42h row42_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow42l row42_b  low2  row42_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow42h row42_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl42 wl42 row42_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl42 wl42 row42_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 43
xprow43l row43_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow43h row43_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow43l row43_b  low3  row43_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow43h row43_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl43 wl43 row43_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl43 wl43 row43_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 44
xprow44l row44_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow44h row44_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow44l row44_b  low4  row44_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow44h row44_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl44 wl44 row44_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl44 wl44 row44_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 45
xprow45l row45_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow45h row45_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow45l row45_b  low5  row45_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow45h row45_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl45 wl45 row45_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl45 wl45 row45_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 46
xprow46l row46_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow46h row46_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow46l row46_b  low6  row46_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow46h row46_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl46 wl46 row46_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl46 wl46 row46_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 47
xprow47l row47_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow47h row47_b  high5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow47l row47_b  low7  row47_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow47h row47_n1 high5 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl47 wl47 row47_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl47 wl47 row47_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 48
xprow48l row48_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow48h row48_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow48l row48_b  low0  row48_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow48h row48_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl48 wl48 row48_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl48 wl48 row48_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 49
xprow49l row49_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow49h row49_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow49l row49_b  low1  row49_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow49h row49_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl49 wl49 row49_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl49 wl49 row49_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 50
xprow50l row50_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow50h row50_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow50l row50_b  low2  row50_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow50h row50_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl50 wl50 row50_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl50 wl50 row50_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 51
xprow51l row51_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow51h row51_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow51l row51_b  low3  row51_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow51h row51_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl51 wl51 row51_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl51 wl51 row51_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 52
xprow52l row52_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow52h row52_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow52l row52_b  low4  row52_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow52h row52_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl52 wl52 row52_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl52 wl52 row52_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 53
xprow53l row53_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow53h row53_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow53l row53_b  low5  row53_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow53h row53_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl53 wl53 row53_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl53 wl53 row53_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 54
xprow54l row54_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow54h row54_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow54l row54_b  low6  row54_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow54h row54_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl54 wl54 row54_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl54 wl54 row54_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 55
xprow55l row55_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow55h row55_b  high6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow55l row55_b  low7  row55_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow55h row55_n1 high6 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl55 wl55 row55_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl55 wl55 row55_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 56
xprow56l row56_b  low0 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow56h row56_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow56l row56_b  low0  row56_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow56h row56_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl56 wl56 row56_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl56 wl56 row56_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 57
xprow57l row57_b  low1 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow57h row57_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow57l row57_b  low1  row57_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow57h row57_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl57 wl57 row57_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl57 wl57 row57_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 58
xprow58l row58_b  low2 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow58h row58_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow58l row58_b  low2  row58_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow58h row58_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl58 wl58 row58_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl58 wl58 row58_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 59
xprow59l row59_b  low3 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow59h row59_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow59l row59_b  low3  row59_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow59h row59_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl59 wl59 row59_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl59 wl59 row59_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 60
xprow60l row60_b  low4 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow60h row60_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow60l row60_b  low4  row60_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow60h row60_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl60 wl60 row60_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl60 wl60 row60_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 61
xprow61l row61_b  low5 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow61h row61_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow61l row61_b  low5  row61_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow61h row61_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl61 wl61 row61_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl61 wl61 row61_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 62
xprow62l row62_b  low6 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow62h row62_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow62l row62_b  low6  row62_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow62h row62_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl62 wl62 row62_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl62 wl62 row62_b vss vss sg13_lv_nmos w=0.4u l=0.13u

* row 63
xprow63l row63_b  low7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xprow63h row63_b  high7 vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnrow63l row63_b  low7  row63_n1 vss sg13_lv_nmos w=0.6u l=0.13u
xnrow63h row63_n1 high7 vss vss sg13_lv_nmos w=0.6u l=0.13u
xpwl63 wl63 row63_b vddp vdd sg13_lv_pmos w=1.6u l=0.2u
xnwl63 wl63 row63_b vss vss sg13_lv_nmos w=0.4u l=0.13u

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
xclamp16 wl16 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp17 wl17 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp18 wl18 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp19 wl19 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp20 wl20 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp21 wl21 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp22 wl22 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp23 wl23 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp24 wl24 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp25 wl25 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp26 wl26 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp27 wl27 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp28 wl28 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp29 wl29 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp30 wl30 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp31 wl31 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp32 wl32 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp33 wl33 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp34 wl34 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp35 wl35 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp36 wl36 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp37 wl37 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp38 wl38 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp39 wl39 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp40 wl40 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp41 wl41 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp42 wl42 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp43 wl43 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp44 wl44 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp45 wl45 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp46 wl46 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp47 wl47 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp48 wl48 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp49 wl49 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp50 wl50 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp51 wl51 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp52 wl52 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp53 wl53 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp54 wl54 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp55 wl55 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp56 wl56 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp57 wl57 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp58 wl58 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp59 wl59 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp60 wl60 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp61 wl61 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp62 wl62 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
xclamp63 wl63 hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u
.ends
