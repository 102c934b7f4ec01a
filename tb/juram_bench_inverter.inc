* JURAM bench inverter

* the kit's smallest logic inverter, sg13g2_inv_1, as transistors
.subckt juram_bench_inverter in out vdd vss
xp out in vdd vdd sg13_lv_pmos w=1.12u l=0.13u as=0.3808p ad=0.3808p ps=2.92u pd=2.92u
xn out in vss vss sg13_lv_nmos w=0.74u l=0.13u as=0.2516p ad=0.2516p ps=2.16u pd=2.16u
.ends
