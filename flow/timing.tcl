# JURAM sequencer timing at one corner

# load the routed sequencer with this corner's library alone
read_liberty $::env(TIMING_LIBERTY)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# extract the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(TIMING_RCX_RULES)

# write every endpoint's worst path, late and early
set report $::env(TIMING_REPORT)
puts "timing: $::env(TIMING_CORNER) corner, writing $report"
check_setup -verbose > $report.setup
report_checks -path_delay max -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
  -fields {slew cap} > $report.max
report_checks -path_delay min -group_path_count 1000 -endpoint_path_count 1 -digits 4 \
  -fields {slew cap} > $report.min
