* JURAM write driver
.subckt juram_wdrv bl blb d we vdd vddp vss
* local data inverter, on the gated rail
xpinv db d vddp vdd sg13_lv_pmos w=0.3u l=0.13u
xninv db d vss  vss sg13_lv_nmos w=0.15u l=0.13u
* bl low for d=0, blb low for d=1
* stacks overpower a long pull-up through the access device at ss
* Through retention both gates of each stack sit low, so the two off devices in series hold
* the precharged bitline with little leakage.
xnbl1 bl  db  nbl  vss sg13_lv_nmos w=0.6u l=0.13u
xnbl2 nbl we  vss  vss sg13_lv_nmos w=0.6u l=0.13u
xnbb1 blb d   nblb vss sg13_lv_nmos w=0.6u l=0.13u
xnbb2 nblb we vss  vss sg13_lv_nmos w=0.6u l=0.13u
.ends
