* JURAM bitcell

* Junctions are those of the drawn cell, which layout/juram_array.py prints: the storage
* node is one diffusion shared by access and pull-down, and every outer contact is shared
* with the neighbour, so each device gets half of it. Perimeters include the gate edge.
*
* Gamma = (0.2/0.13)^2 / ((0.3/0.45) (0.25/0.13)) = 1.85, pull-down over access 1.25,
* access over pull-up 2.3. The tt read margin is held at the least that a thin baseline
* cell can reach (about 208 mV), which sets how weak the pull-up and pull-down may be.
.subckt juram_bitcell bl blb wl q qb vdd vss vnw vsub

* pull-up, long: the one device where length cuts leakage per unit of drive
* Longer or narrower costs read margin at tt, not write trip.
xpul q  qb vdd vnw sg13_lv_pmos w=0.3u l=0.45u as=0.066p ad=0.111p ps=0.74u pd=1.34u
xpur qb q  vdd vnw sg13_lv_pmos w=0.3u l=0.45u as=0.066p ad=0.111p ps=0.74u pd=1.34u

* pull-down, minimum length: longer NMOS leaks more here (reverse short-channel effect)
* 0.25 um is the narrowest that keeps the tt read margin; 0.2 um would leak least.
xpdl q  qb vss vsub sg13_lv_nmos w=0.25u l=0.13u as=0.1575p ad=0.0607p ps=1.5u pd=0.74u
xpdr qb q  vss vsub sg13_lv_nmos w=0.25u l=0.13u as=0.1575p ad=0.0607p ps=1.5u pd=0.74u

* access, 0.2 um: the least-leaking NMOS width (narrow-width effect)
xatl bl  wl q  vsub sg13_lv_nmos w=0.2u l=0.13u as=0.0607p ad=0.059p ps=0.74u pd=0.74u
xatr blb wl qb vsub sg13_lv_nmos w=0.2u l=0.13u as=0.0607p ad=0.059p ps=0.74u pd=0.74u

.ends
