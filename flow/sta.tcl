# ============================================================================
# sta.tcl  Routed sequencer timing at one corner
# ============================================================================
# Environment: STA_LIB (Liberty), STA_RESULTS (flow results), STA_SDC,
# STA_REPORT (output)
read_db $::env(STA_RESULTS)/6_final.odb
read_liberty $::env(STA_LIB)
read_sdc $::env(STA_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(STA_RESULTS)/6_final.spef

set report $::env(STA_REPORT)
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3 > $report
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3 >> $report
report_check_types -violators -digits 3 >> $report
report_worst_slack -max -digits 3 >> $report
report_worst_slack -min -digits 3 >> $report
