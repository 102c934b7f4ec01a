* JURAM supply power, reads and writes alternating

.include spice/juram_macro.sp
.include tb/juram_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_power.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

* KLU ran the 2,300 devices about a tenth faster than the default solver
.options klu

.include tb/power_control.inc
