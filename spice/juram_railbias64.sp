* JURAM array source bias, 64-word bank
.subckt juram_railbias64 vssa vss slp_b

* source switch, on while awake
* One row of 16 cells reads at a time, as in the 16-word bank, so the switch is the same.
xswitch vssa slp_b vss vss sg13_hv_nmos w=200u l=0.45u ng=20   ;* thick oxide, as juram_railbias

* retention diodes, gate on drain
* Under 1024 cells one diode would leave the cells below the 540 mV at which their hold margin
* is judged (sf, 1.08 V). Four carry a quarter of the current each, as the one diode does under
* 256 cells. Each is a device of its own, since m= on a subcircuit can be dropped.
xdiode0 vssa vssa vss vss sg13_hv_nmos w=1u l=4u
xdiode1 vssa vssa vss vss sg13_hv_nmos w=1u l=4u
xdiode2 vssa vssa vss vss sg13_hv_nmos w=1u l=4u
xdiode3 vssa vssa vss vss sg13_hv_nmos w=1u l=4u

.ends
