# The wrapper with the standard cells and one macro Liberty, and its SDF where EDGEACCESS_SDF names one. Prints
# the slews at the macro's inputs, the path through each of its outputs on either edge, then what the SDF
# annotated.
read_liberty $::env(EDGEACCESS_CELLS)
read_liberty $::env(EDGEACCESS_LIBERTY)
read_verilog $::env(EDGEACCESS_NETLIST)
link_design sram_wrapper
set_cmd_units -time ns -capacitance pF
read_sdc [file join [file dirname [info script]] .. wrapper sram_wrapper.sdc]
if {[info exists ::env(EDGEACCESS_SDF)]} {
  read_sdf $::env(EDGEACCESS_SDF)
}

foreach pin [get_pins -of_objects [get_cells sram] -filter "direction == input"] {
  puts "slew [get_full_name $pin] [get_property $pin slew_max_rise] [get_property $pin slew_max_fall]"
}
foreach pin [get_pins -of_objects [get_cells sram] -filter "direction == output"] {
  set name [get_full_name $pin]
  foreach edge {rise fall} {
    puts "through $name $edge"
    report_checks -path_delay max -${edge}_through $pin -fields {slew cap} -digits 6
  }
}
if {[info exists ::env(EDGEACCESS_SDF)]} {
  report_annotated_delay -cell -report_unannotated -max_lines 1000
  report_annotated_check -setup -hold -report_unannotated -max_lines 1000
}
