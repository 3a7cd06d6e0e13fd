# Routed trim_sar at one Liberty corner
set corner $::env(TIMING_CORNER)
set out_dir $::env(TIMING_DIR)

read_liberty $::env(TIMING_LIB)
read_db $::env(TIMING_ODB)
read_sdc $::env(TIMING_SDC)
set_propagated_clock [all_clocks]

# Parasitics
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $out_dir/$corner.spef
read_spef $out_dir/$corner.spef
report_parasitic_annotation

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Reports
set report $out_dir/$corner.rpt
report_checks -path_delay max -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 > $report
report_checks -path_delay min -group_path_count 5 -format full_clock_expanded \
    -fields {slew cap fanout} -digits 3 >> $report
report_checks -path_delay min_max -through $strobe_enable_pin -format full_clock_expanded \
    -digits 3 >> $report
report_clock_skew -digits 3 >> $report
report_check_types -max_slew -max_capacitance -max_fanout -violators >> $report
check_setup -verbose >> $report

# Figures
set setup [worst_slack -max]
set hold [worst_slack -min]
set antennas [check_antennas]
set figures [open $out_dir/$corner.txt w]
puts $figures "setup_slack_ns $setup"
puts $figures "hold_slack_ns $hold"
puts $figures "antenna_violations $antennas"
close $figures
