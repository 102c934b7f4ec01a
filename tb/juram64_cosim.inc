* JURAM co-simulation harness, 64-word macro

.include juram_harness.inc

* sequencer and pattern in Icarus
* Each deck gives the model juram_logic with its compiled pattern. The drive bits leave
* inverted (~), because a bench inverter turns them back before the macro pins. The pattern
* sends slp inverted already, so its bit passes as it is.
alogic [clk_digital rst_n_digital
+ q15_digital q14_digital q13_digital q12_digital q11_digital q10_digital q9_digital q8_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital]
+ [slp_b_digital ~pc_b_digital ~wl_en_digital ~we_digital ~se_digital ~a5_digital ~a4_digital ~a3_digital ~a2_digital ~a1_digital ~a0_digital
+ ~d15_digital ~d14_digital ~d13_digital ~d12_digital ~d11_digital ~d10_digital ~d9_digital ~d8_digital ~d7_digital ~d6_digital ~d5_digital ~d4_digital ~d3_digital ~d2_digital ~d1_digital ~d0_digital
+ good10_digital good9_digital good8_digital good7_digital good6_digital good5_digital good4_digital good3_digital good2_digital good1_digital good0_digital done_digital chk_digital mark_digital]
+ juram_logic

* drive the address pins through inverters
aaddress [a0_digital a1_digital a2_digital a3_digital a4_digital a5_digital]
+ [a0_drive a1_drive a2_drive a3_drive a4_drive a5_drive] drive_bridge
xdrive_a0 a0_drive a0 bench_vdd 0 juram_bench_inverter
xdrive_a1 a1_drive a1 bench_vdd 0 juram_bench_inverter
xdrive_a2 a2_drive a2 bench_vdd 0 juram_bench_inverter
xdrive_a3 a3_drive a3 bench_vdd 0 juram_bench_inverter
xdrive_a4 a4_drive a4 bench_vdd 0 juram_bench_inverter
xdrive_a5 a5_drive a5 bench_vdd 0 juram_bench_inverter

* cells held in a known state at power-up
* As in the 16-word harness, each cell's high node starts at the supply.
.include tb/held64_state.inc

* macro
xmacro vdd 0 slp pc_b wl_en we se a0 a1 a2 a3 a4 a5
+ d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15
+ q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 q10 q11 q12 q13 q14 q15
+ juram64_macro
