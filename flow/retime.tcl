# One corner alone, parasitics from the routed wires
read_db $::env(ODB_FILE)
read_liberty $::env(LIBERTY_FILE)
read_sdc $::env(SDC_FILE)
extract_parasitics -ext_model_file $::env(RCX_RULES)

# The SDC carries the derate already. Set it again so that a corner is never timed without it.
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_propagated_clock [all_clocks]

set corner $::env(CORNER_NAME)
puts "retime $corner setup_slack_ns [format %.4f [worst_slack -max]]"
puts "retime $corner hold_slack_ns [format %.4f [worst_slack -min]]"
puts "retime $corner antenna_nets [check_antennas]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators
