# Timing of the routed block at one corner (make run, with LOGIC_CORNER set to slow or fast)

set corner $::env(LOGIC_CORNER)
set report $::env(REPORTS_DIR)/logic_timing_$corner.rpt
set spef $::env(RESULTS_DIR)/logic_$corner.spef

foreach lib $::env([string toupper $corner]_LIB_FILES) {
  read_liberty $lib
}
read_db $::env(RESULTS_DIR)/5_route.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# Parasitics from the routed wires
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(RCX_RULES)
write_spef $spef
file delete $::env(DESIGN_NAME).totCap
read_spef $spef

# Report
check_setup -verbose -no_clock -loops > $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -fields {slew cap} >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -fields {slew cap} >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
