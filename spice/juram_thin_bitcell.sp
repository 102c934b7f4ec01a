* JURAM baseline thin bitcell

* Reference cell for the leakage ratio only. Every device at minimum length, access
* and pull-up at minimum size, and the pull-down widened until its mean read margin
* at tt matches juram_bitcell. Junctions follow the same drawn estimate.
.subckt juram_thin_bitcell bl blb wl q qb vdd vss vnw vsub

* pull-up, minimum
xpul q  qb vdd vnw sg13_lv_pmos w=0.15u l=0.13u as=0.026p ad=0.051p ps=0.49u pd=0.83u
xpur qb q  vdd vnw sg13_lv_pmos w=0.15u l=0.13u as=0.026p ad=0.051p ps=0.49u pd=0.83u

* pull-down, widened to the matched margin
xpdl q  qb vss vsub sg13_lv_nmos w=0.2u l=0.13u as=0.034p ad=0.038p ps=0.54u pd=0.39u
xpdr qb q  vss vsub sg13_lv_nmos w=0.2u l=0.13u as=0.034p ad=0.038p ps=0.54u pd=0.39u

* access, minimum
xatl bl  wl q  vsub sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.029p ps=0.49u pd=0.33u
xatr blb wl qb vsub sg13_lv_nmos w=0.15u l=0.13u as=0.026p ad=0.029p ps=0.49u pd=0.33u

.ends
