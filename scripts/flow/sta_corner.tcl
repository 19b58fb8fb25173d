source [file join [file dirname [info script]] sta_load.tcl]

# PARASITICS
# Drivers without a load, such as the tie cell's unused output, have no parasitics of their own.
report_parasitic_annotation -report_unannotated
foreach net [get_nets *] {
  if {[llength [get_pins -quiet -of_objects $net -filter "direction == input"]] == 0} continue
  foreach pin [get_pins -quiet -of_objects $net -filter "direction == output"] {
    puts "loaded driver [get_full_name $pin]"
  }
}

# CHECKS
# The worst path of each group: setup and hold in clk, recovery and removal in asynchronous
report_checks -path_delay min_max -digits 3
report_worst_slack -max -digits 3
report_worst_slack -min -digits 3
