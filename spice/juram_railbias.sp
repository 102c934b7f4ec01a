* JURAM array source bias
.subckt juram_railbias vssa vss slp_b

* source switch, on while awake
* Sixteen cells reading with the bitlines at the supply raise vssa 13 mV at ss, 1.08 V, -40 C
* and 23 mV at ff, 1.32 V, 85 C; open in retention it passes 1.0 nA there, 2% of the array's.
xswitch vssa slp_b vss vss sg13_hv_nmos w=200u l=0.45u ng=20   ;* thick oxide, 25 times less off current; 30 ohm at ss

* retention diode, gate on drain
* A long diode's drop varies less with temperature than a short one's, so at 1.08 V the cell keeps
* 571 mV cold and 573 mV hot at sf (546 mV for 0.3/0.45 um, with 6% more current at ff).
xdiode vssa vssa vss vss sg13_hv_nmos w=1u l=4u   ;* 4 um2 holds the mismatch spread of vssa to 4 mV sigma (22 mV at 0.3/0.45 um)

.ends
