# OpenSTA on the mapped wrapper at a 4-ns clock: for bit 0 of each dout bus, the worst path into its capture
# register as "slack PIN NS", then the path itself, then every pin over its max_capacitance.
read_liberty $::env(EDGEACCESS_CELLS)
read_liberty $::env(EDGEACCESS_LIBERTY)
read_verilog $::env(EDGEACCESS_NETLIST)
link_design sram_wrapper
set_cmd_units -time ns -capacitance pF
read_sdc [file join [file dirname [info script]] wrapper_4ns.sdc]
foreach name {sram/dout0[0] sram/dout1[0]} {
  set path [lindex [find_timing_paths -through [get_pins $name] -path_delay max] 0]
  puts "slack $name [get_property $path slack]"
  report_checks -through [get_pins $name] -path_delay max -digits 4
}
report_check_types -max_capacitance -violators
