* JURAM model test cell: one access device missing
.subckt juram_bitcell bl blb wl q qb vdd vss vnw vsub
xpul q  qb vdd vnw sg13_lv_pmos w=0.3u l=0.45u
xpur qb q  vdd vnw sg13_lv_pmos w=0.3u l=0.45u
xpdl q  qb vss vsub sg13_lv_nmos w=0.25u l=0.13u
xpdr qb q  vss vsub sg13_lv_nmos w=0.25u l=0.13u
xatl bl  wl q  vsub sg13_lv_nmos w=0.2u l=0.13u
.ends
