* JURAM bitline precharge
.subckt juram_precharge bl blb pc_b vdd
* pull-ups, 30 fF back to within 10 mV in 2.5 ns at ss
xpbl  bl  pc_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
xpblb blb pc_b vdd vdd sg13_lv_pmos w=0.8u l=0.13u
* equalizer
xpeq  bl  pc_b blb vdd sg13_lv_pmos w=0.4u l=0.13u
.ends
