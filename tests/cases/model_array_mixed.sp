* JURAM model test array: one extracted device and one schematic device
.subckt juram_array bl0 blb0 wl0 vdd vss vnw vsub
X0 bl0 wl0 q_0_0 vsub sg13_lv_nmos ad=59f pd=0.74u as=60.75f ps=0.74u w=0.2u l=0.13u pre_layout=0
X1 blb0 wl0 qb_0_0 vsub sg13_lv_nmos ad=59f pd=0.74u as=60.75f ps=0.74u w=0.2u l=0.13u
.ends juram_array
