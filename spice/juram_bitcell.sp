* JURAM bitcell

* Junctions are the drawn estimate for a cell mirrored about both axes: the storage
* node is one diffusion shared by access and pull-down, and every outer contact is
* shared with the neighbour, so each device gets half of it.
.subckt juram_bitcell bl blb wl q qb vdd vss vnw vsub

* pull-up, long: the one device where length cuts leakage per unit of drive
xpul q  qb vdd vnw sg13_lv_pmos w=0.3u l=0.45u as=0.051p ad=0.102p ps=0.64u pd=0.98u
xpur qb q  vdd vnw sg13_lv_pmos w=0.3u l=0.45u as=0.051p ad=0.102p ps=0.64u pd=0.98u

* pull-down, minimum length: longer NMOS leaks more here (reverse short-channel effect)
xpdl q  qb vss vsub sg13_lv_nmos w=0.28u l=0.13u as=0.048p ad=0.053p ps=0.62u pd=0.47u
xpdr qb q  vss vsub sg13_lv_nmos w=0.28u l=0.13u as=0.048p ad=0.053p ps=0.62u pd=0.47u

* access, 0.2 um: less off-current than 0.15 um (narrow-width effect)
xatl bl  wl q  vsub sg13_lv_nmos w=0.2u l=0.13u as=0.034p ad=0.038p ps=0.54u pd=0.38u
xatr blb wl qb vsub sg13_lv_nmos w=0.2u l=0.13u as=0.034p ad=0.038p ps=0.54u pd=0.38u

.ends
