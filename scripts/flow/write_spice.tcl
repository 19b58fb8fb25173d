set spice $::env(FLOW_SPICE)

# CELLS AND NETLIST
yosys read_liberty -lib $::env(FLOW_LIBERTY)
yosys read_verilog $::env(FLOW_NETLIST)
yosys hierarchy -check

# KIT PORT ORDER
# read_liberty orders a cell's pins by name and leaves out its power pins, and write_spice follows
# the module's port order, so each cell is declared again from its .subckt line in the kit.
set file [open $::env(FLOW_KIT_SPICE)]
set kit [string map {"\n+" " "} [read $file]]
close $file
set cells_file $spice.cells.v
set file [open $cells_file w]
foreach {line cell pins} [regexp -all -inline -line {^\.subckt (sky130_fd_sc_hd__\S+) (.+)$} $kit] {
  set ports [join $pins ", "]
  puts $file "module $cell ($ports);\n  inout $ports;\nendmodule"
}
close $file
yosys read_verilog -lib $cells_file
yosys hierarchy -check

# POWER
# 6_final.v has no power pins. Each cell's rails and wells go to VDD and VSS, as in the flow's PDN.
yosys cd meason_sar
yosys add -inout VDD 1
yosys add -inout VSS 1
set instances_file $spice.instances
yosys select -write $instances_file c:*
set file [open $instances_file]
set instances [split [string trim [read $file]] "\n"]
close $file
if {![llength $instances]} {
  error "no cells in meason_sar"
}
foreach instance $instances {
  set name [lindex [split $instance /] end]
  foreach {pin net} {VPWR VDD VPB VDD VGND VSS VNB VSS} {
    yosys connect -port $name $pin $net
  }
}
yosys cd
file delete $cells_file $instances_file

yosys write_spice -pos VDD -neg VSS $spice

# BUS BITS
# write_spice names a bus bit trim.0, and the LEF and the GDS labels call it trim[0].
set file [open $spice]
set lines [split [read $file] "\n"]
close $file
set bracketed {}
foreach line $lines {
  if {[string index $line 0] ne "*"} {
    regsub -all {(\S)\.(\d+)(?=\s|$)} $line {\1[\2]} line
  }
  lappend bracketed $line
}
set file [open $spice w]
puts -nonewline $file [join $bracketed "\n"]
close $file
