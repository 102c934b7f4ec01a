* JURAM co-simulation harness, shared by both macros

.include juram_bench_inverter.inc

* sequencer clock-to-output delay
* The routed sequencer's latest clock-to-output at each Liberty corner comes from the flow, with
* its clock tree and output buffers. The locked corners tie the Liberty file to the supply: the
* slow file for ss, sf and fs at 1.08 V, the typical file for tt at 1.2 V and the fast file for
* ff at 1.32 V, so the supply picks the delay.
.include seq_delays.inc
.param logic_delay={vdd < 1.1 ? seq_delay_slow : (vdd < 1.26 ? seq_delay_typical : seq_delay_fast)}

* supplies
* The macro has a source of its own, so its current excludes the bench drivers and loads.
vmacro vdd 0 {vdd}
vbench bench_vdd 0 {vdd}

* sequencer clock, 400 MHz
* The clock is kept digital, because an analog clock edge holds the solver to steps of a few
* picoseconds, and such edges took about half the time points of a run. Rising edges come at
* clock_rise plus whole periods and falling edges half a period later; d_osc adds no delay to
* them. access.sp draws its measurement clock from the same parameters.
.param clock_period=2.5n clock_rise=1.275n
aclock 0 clk_digital clock_oscillator
.model clock_oscillator d_osc cntl_array=[0 1] freq_array=[{1/clock_period} {1/clock_period}]
+ duty_cycle=0.5 init_phase={360 * (0.5 - clock_rise / clock_period)} rise_delay=1p fall_delay=1p

* reset
* Each deck drives rst_n through 50 ohm from a source of its own, reset_source.
rreset reset_source rst_n 50

* sample reset and q
* q reads unknown between 30% and 70% of the supply, so a bit that has not settled counts bad.
areset [rst_n] [rst_n_digital] reset_bridge
.model reset_bridge adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p
aread [q15 q14 q13 q12 q11 q10 q9 q8 q7 q6 q5 q4 q3 q2 q1 q0]
+ [q15_digital q14_digital q13_digital q12_digital q11_digital q10_digital q9_digital q8_digital q7_digital q6_digital q5_digital q4_digital q3_digital q2_digital q1_digital q0_digital] read_bridge
.model read_bridge adc_bridge in_low={0.3*vdd} in_high={0.7*vdd} rise_delay=1p fall_delay=1p

* drive the control and data pins through inverters
adrive [slp_b_digital pc_b_digital wl_en_digital we_digital se_digital d0_digital d1_digital d2_digital d3_digital d4_digital d5_digital d6_digital d7_digital d8_digital d9_digital d10_digital d11_digital d12_digital d13_digital d14_digital d15_digital]
+ [slp_drive pc_b_drive wl_en_drive we_drive se_drive d0_drive d1_drive d2_drive d3_drive d4_drive d5_drive d6_drive d7_drive d8_drive d9_drive d10_drive d11_drive d12_drive d13_drive d14_drive d15_drive] drive_bridge
.model drive_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
xdrive_slp slp_drive slp bench_vdd 0 juram_bench_inverter
xdrive_pc_b pc_b_drive pc_b bench_vdd 0 juram_bench_inverter
xdrive_wl_en wl_en_drive wl_en bench_vdd 0 juram_bench_inverter
xdrive_we we_drive we bench_vdd 0 juram_bench_inverter
xdrive_se se_drive se bench_vdd 0 juram_bench_inverter
xdrive_d0 d0_drive d0 bench_vdd 0 juram_bench_inverter
xdrive_d1 d1_drive d1 bench_vdd 0 juram_bench_inverter
xdrive_d2 d2_drive d2 bench_vdd 0 juram_bench_inverter
xdrive_d3 d3_drive d3 bench_vdd 0 juram_bench_inverter
xdrive_d4 d4_drive d4 bench_vdd 0 juram_bench_inverter
xdrive_d5 d5_drive d5 bench_vdd 0 juram_bench_inverter
xdrive_d6 d6_drive d6 bench_vdd 0 juram_bench_inverter
xdrive_d7 d7_drive d7 bench_vdd 0 juram_bench_inverter
xdrive_d8 d8_drive d8 bench_vdd 0 juram_bench_inverter
xdrive_d9 d9_drive d9 bench_vdd 0 juram_bench_inverter
xdrive_d10 d10_drive d10 bench_vdd 0 juram_bench_inverter
xdrive_d11 d11_drive d11 bench_vdd 0 juram_bench_inverter
xdrive_d12 d12_drive d12 bench_vdd 0 juram_bench_inverter
xdrive_d13 d13_drive d13 bench_vdd 0 juram_bench_inverter
xdrive_d14 d14_drive d14 bench_vdd 0 juram_bench_inverter
xdrive_d15 d15_drive d15 bench_vdd 0 juram_bench_inverter

* load every q with an inverter and 5 fF
xload_q0 q0 load_q0 bench_vdd 0 juram_bench_inverter
xload_q1 q1 load_q1 bench_vdd 0 juram_bench_inverter
xload_q2 q2 load_q2 bench_vdd 0 juram_bench_inverter
xload_q3 q3 load_q3 bench_vdd 0 juram_bench_inverter
xload_q4 q4 load_q4 bench_vdd 0 juram_bench_inverter
xload_q5 q5 load_q5 bench_vdd 0 juram_bench_inverter
xload_q6 q6 load_q6 bench_vdd 0 juram_bench_inverter
xload_q7 q7 load_q7 bench_vdd 0 juram_bench_inverter
xload_q8 q8 load_q8 bench_vdd 0 juram_bench_inverter
xload_q9 q9 load_q9 bench_vdd 0 juram_bench_inverter
xload_q10 q10 load_q10 bench_vdd 0 juram_bench_inverter
xload_q11 q11 load_q11 bench_vdd 0 juram_bench_inverter
xload_q12 q12 load_q12 bench_vdd 0 juram_bench_inverter
xload_q13 q13 load_q13 bench_vdd 0 juram_bench_inverter
xload_q14 q14 load_q14 bench_vdd 0 juram_bench_inverter
xload_q15 q15 load_q15 bench_vdd 0 juram_bench_inverter
cload_q0 q0 0 5f
cload_q1 q1 0 5f
cload_q2 q2 0 5f
cload_q3 q3 0 5f
cload_q4 q4 0 5f
cload_q5 q5 0 5f
cload_q6 q6 0 5f
cload_q7 q7 0 5f
cload_q8 q8 0 5f
cload_q9 q9 0 5f
cload_q10 q10 0 5f
cload_q11 q11 0 5f
cload_q12 q12 0 5f
cload_q13 q13 0 5f
cload_q14 q14 0 5f
cload_q15 q15 0 5f

* status for the deck
astatus [good0_digital good1_digital good2_digital good3_digital good4_digital good5_digital good6_digital good7_digital good8_digital good9_digital good10_digital done_digital chk_digital mark_digital]
+ [good0 good1 good2 good3 good4 good5 good6 good7 good8 good9 good10 done chk mark] status_bridge
.model status_bridge dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p
