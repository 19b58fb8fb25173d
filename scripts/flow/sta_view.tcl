read_liberty $::env(FLOW_LIBERTY)
read_verilog $::env(FLOW_NETLIST)
link_design meason_sar
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_SPEF)

# NOMINAL DELAYS
# A timing view holds nominal delays, so the SDC's derate is taken off here.
unset_timing_derate
set_load $::env(FLOW_VIEW_LOAD) [all_outputs]

# CLOCK TO OUTPUT
foreach port [all_outputs] {
  report_checks -path_delay max -rise_to $port -digits 4
  report_checks -path_delay max -fall_to $port -digits 4
}
