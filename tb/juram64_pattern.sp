* JURAM 64-word pattern, first, middle and last word

.include spice/juram64_macro.sp
.include tb/juram64_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern64_corner.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

* the 16-word three-word run's solver and steps
* Words 0, 31 and 63 take the same 23 operations as words 0, 7 and 15 there.
.options klu reltol=5e-3
.csparam run_stop=255n
.csparam max_step=200p

.include tb/pattern_control.inc
