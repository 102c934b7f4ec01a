* JURAM pattern, first, middle and last word

.include spice/juram_macro.sp
.include tb/juram_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_corner.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

* KLU ran the 2,300 devices about a tenth faster than the default solver. reltol=5e-3 cut the
* three-word run at ff by a fifth against 2e-3, and moved the smallest split at ff, fs and ss
* by 2.4 mV at most; no count changed.
.options klu reltol=5e-3

* steps of up to 200 ps between operations
* At 400 ps the ff run printed co-simulation time reversals and the fs run stopped with a
* timestep too small; at 100 ps the ff run stopped at 0.97 ns. 200 ps passes at all five
* corners and in the eight ss samples.
.csparam run_stop=255n
.csparam max_step=200p

.include tb/pattern_control.inc
