# ============================================================================
# sta.tcl: worst slack of the routed block at one corner
# ============================================================================

# ----------------------------------------------------------------------------
# Design at one corner
# ----------------------------------------------------------------------------

read_liberty $::env(STA_LIBERTY)
read_db      $::env(STA_ODB)
read_spef    $::env(STA_SPEF)
read_sdc     $::env(STA_SDC)
set_propagated_clock [all_clocks]

# ----------------------------------------------------------------------------
# Report
# ----------------------------------------------------------------------------

set report  $::env(STA_REPORT)
set channel [open $report w]
puts $channel "corner $::env(STA_CORNER) liberty [file tail $::env(STA_LIBERTY)]"
puts $channel "check_setup begin"
close $channel

check_setup -verbose -unconstrained_endpoints -multiple_clock -no_clock -loops >> $report

set channel [open $report a]
puts $channel "check_setup end"
close $channel

report_worst_slack -max -digits 4 >> $report
report_worst_slack -min -digits 4 >> $report
report_checks -path_delay max -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
report_checks -path_delay min -group_path_count 3 -format full_clock_expanded -digits 4 >> $report
