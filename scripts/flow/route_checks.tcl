read_db $::env(FLOW_ODB)

# ANTENNAS AND DRC
check_antennas
drt::check_drc -output_file $::env(FLOW_DRC_REPORT)

# UNROUTED NETS
set block [ord::get_db_block]
set unrouted 0
set nets 0
foreach net [$block getNets] {
  if {[$net getSigType] in {POWER GROUND}} continue
  if {[llength [$net getITerms]] + [llength [$net getBTerms]] < 2} continue
  incr nets
  if {[$net getWire] == "NULL"} {incr unrouted}
}
puts "unrouted nets $unrouted of $nets"

# CELLS
set cells 0
set area 0
foreach inst [$block getInsts] {
  if {[[$inst getMaster] getType] in {CORE_SPACER CORE_WELLTAP}} continue
  incr cells
  set area [expr {$area + [[$inst getMaster] getArea]}]
}
set die [$block getDieArea]
set unit [$block getDbUnitsPerMicron]
puts [format "cells %d area %.1f die %.2f by %.2f" $cells [expr {double($area) / $unit / $unit}] \
  [expr {double([$die dx]) / $unit}] [expr {double([$die dy]) / $unit}]]
