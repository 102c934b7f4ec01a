* JURAM 64-word read access

.include spice/juram64_macro.sp
.include tb/juram64_cosim.inc
.model juram_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cosim/pattern64_access.vvp"] delay={logic_delay}

* reset pulse after power-up
vreset reset_source 0 pwl(0 {vdd} 0.2n {vdd} 0.25n 0 3n 0 3.05n {vdd})

* measurement clock, as in the 16-word bench
vclock clk 0 pulse(0 {vdd} {clock_rise - 25p} 50p 50p {clock_period/2 - 50p} {clock_period})

.options klu

* words 63 and 0 read after the opposite data
.include tb/access_control.inc
