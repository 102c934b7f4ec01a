# JURAM sequencer constraints

# clock CLK4X, 400 MHz, with 50 ps of jitter
create_clock -name clk -period 2.5 [get_ports clk]
set_clock_uncertainty 0.05 [get_clocks clk]

# derate every cell and net by 5 % at both corners
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load the ports
# The inputs come from the macro user's logic, and the outputs drive the macro's input buffers
# over a short wire.
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# budget the requests and sleep
# The requester runs on the same CLK4X and changes req, wr, addr, din and sleep between 0.2 ns
# and 1.0 ns after the edge at clk.
set requests [get_ports {req wr addr[*] din[*] sleep}]
set_input_delay -clock clk -max 1.0 $requests
set_input_delay -clock clk -min 0.2 $requests

# budget the macro controls
# Each control must settle within 1.0 ns of the edge that launches it, a quarter of a phase ahead
# of the next step. wl_en, we and se leave on falling edges, so they count from those.
set rising_controls [get_ports {ready slp pc_b a[*] d[*]}]
set falling_controls [get_ports {wl_en we se}]
set_output_delay -clock clk -max 1.5 $rising_controls
set_output_delay -clock clk -min 0.0 $rising_controls
set_output_delay -clock clk -clock_fall -max 1.5 $falling_controls
set_output_delay -clock clk -clock_fall -min 0.0 $falling_controls

# bound the reset port
# rst_n is asynchronous and its release goes through the two-flop synchroniser, so the port
# only has to reach the registers within a period. The synchroniser's output is timed by the
# recovery and removal checks at every register.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay 2.5 -ignore_clock_latency -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]
