* JURAM read access

.include spice/juram_macro.sp
.include tb/juram_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern_access.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

* measurement clock
* The sequencer's clock is digital, so this copy, which drives nothing, crosses half supply at
* each of its edges for the access measurement.
vclock clk 0 pulse(0 {vdd} {clock_rise - 25p} 50p 50p {clock_period/2 - 50p} {clock_period})

* KLU ran the 2,300 devices about a tenth faster than the default solver
.options klu

.include tb/access_control.inc
