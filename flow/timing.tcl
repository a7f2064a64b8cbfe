# LOAD
read_liberty $::env(FLOW_LIBERTY)
read_db $::env(FLOW_ODB)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# PARASITICS
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(FLOW_RCX_RULES)
write_spef $::env(FLOW_SPEF)
read_spef $::env(FLOW_SPEF)

# REPORT
set check $::env(FLOW_CHECK)
set latches [get_ports {flash_p[*] flash_n[*]}]
report_worst_slack -$check -digits 4 > $::env(FLOW_REPORT)
report_checks -path_delay $check -group_path_count 3 -digits 4 >> $::env(FLOW_REPORT)
report_checks -path_delay $check -from $latches -fall_to [get_clocks clk] -digits 4 >> $::env(FLOW_REPORT)
report_check_types -violators >> $::env(FLOW_REPORT)
check_setup -verbose
