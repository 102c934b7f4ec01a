* JURAM model test array: two extracted devices
.subckt juram_array bl0 blb0 wl0 vdd vss vnw vsub
X0 bl0 wl0 q_0_0 vsub sg13_lv_nmos ad=59f pd=0.74u as=60.75f ps=0.74u w=0.2u l=0.13u pre_layout=0
X1 vdd q_0_0 qb_0_0 vnw sg13_lv_pmos ad=65.99999f pd=0.74u as=0.111p ps=1.34u w=0.3u
+ l=0.45u pre_layout=0
C0 bl0 q_0_0 5.044e-17
.ends juram_array
