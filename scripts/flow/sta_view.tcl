source [file join [file dirname [info script]] sta_load.tcl]

# NOMINAL DELAYS
# A timing view holds nominal delays, so the SDC's derate is taken off here.
unset_timing_derate
set_load $::env(FLOW_VIEW_LOAD) [all_outputs]

# CLOCK TO OUTPUT
foreach port [all_outputs] {
  report_checks -path_delay max -rise_to $port -digits 4
  report_checks -path_delay max -fall_to $port -digits 4
}
