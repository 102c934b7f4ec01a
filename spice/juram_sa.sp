* JURAM sense amplifier
.subckt juram_sa bl blb se iso hold q vdd vddp vss vss_clamp

* Sources on the gated rail vddp, n-wells on vdd. The isolation gate iso comes from the
* ungated supply and stays high through retention.

* isolation, open while se is low
* The sense nodes precharge and equalise from the bitlines through these. A bitline pulled low
* reaches its sense node only down to about a PMOS threshold.
xpisol  sense   iso bl  vdd sg13_lv_pmos w=0.3u l=0.5u   ;* long: off from a precharged bitline through retention
xpisolb senseb  iso blb vdd sg13_lv_pmos w=0.3u l=0.5u

* cross-coupled pair
* The NMOS pair sets the offset, about sqrt(2) times one device's threshold sigma and a little
* more through DIBL (Study and Development of Low Power Consumption SRAMs on 28 nm FD-SOI CMOS
* Process, section 5.1.2). At 2 x 0.5 um that is 3.9 mV a device, so near 6 mV in all.
xnlat   sense   senseb tail vss sg13_lv_nmos w=2u l=0.5u   ;* length adds matching area
xnlatb  senseb  sense  tail vss sg13_lv_nmos w=2u l=0.5u
xplat   sense   senseb vddp vdd sg13_lv_pmos w=1u l=0.5u   ;* off until the nodes part
xplatb  senseb  sense vddp vdd sg13_lv_pmos w=1u l=0.5u

* footer
xnfoot  tail    se     vss  vss sg13_lv_nmos w=2u l=0.13u   ;* as wide as the pair

* sense node inverters
* A node that falls drives its inverter high. Both nodes dip together before they part, so the
* inverters switch low (strong NMOS) and the common dip does not reach the output latch.
xpfall  fall    sense vddp vdd sg13_lv_pmos w=0.15u l=0.13u
xnfall  fall    sense  vss  vss sg13_lv_nmos w=0.6u  l=0.13u
xpfallb fallb   senseb vddp vdd sg13_lv_pmos w=0.15u l=0.13u
xnfallb fallb   senseb vss  vss sg13_lv_nmos w=0.6u  l=0.13u

* set and reset, gated by se
* q high means the cell stores 1: bl stays high and blb falls, so fallb sets q
xpset1  set_b   se vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpset2  set_b   fallb vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnset1  set_b   se     nset vss sg13_lv_nmos w=0.3u l=0.13u
xnset2  nset    fallb  vss  vss sg13_lv_nmos w=0.3u l=0.13u
xpres1  reset_b se vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpres2  reset_b fall vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnres1  reset_b se     nres vss sg13_lv_nmos w=0.3u l=0.13u
xnres2  nres    fall   vss  vss sg13_lv_nmos w=0.3u l=0.13u

* output latch
xpq1    q       set_b vddp vdd sg13_lv_pmos w=0.6u l=0.13u   ;* q drives a gate and wire
xpq2    q       qb vddp vdd sg13_lv_pmos w=0.6u l=0.13u
xnq1    q       set_b  nq   vss sg13_lv_nmos w=0.6u l=0.13u
xnq2    nq      qb     vss  vss sg13_lv_nmos w=0.6u l=0.13u
xpqb1   qb      reset_b vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xpqb2   qb      q vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xnqb1   qb      reset_b nqb vss sg13_lv_nmos w=0.3u l=0.13u
xnqb2   nqb     q      vss  vss sg13_lv_nmos w=0.3u l=0.13u

* pull q low in retention; loses to the latch at ss, sf (R37)
xnqclamp q hold vss_clamp vss sg13_hv_nmos w=0.3u l=0.45u   ;* thick oxide: no gate current while on
.ends
