# Maps the wrapper onto the kit's sky130_fd_sc_hd cells at tt with the macro as a black box from its Liberty.
# yosys -c synth/map.tcl, with EDGEACCESS_LIBERTY (the macro), EDGEACCESS_CELLS (the standard cells) and
# EDGEACCESS_NETLIST (the mapped netlist to write) in the environment.
yosys read_liberty -lib $::env(EDGEACCESS_LIBERTY)
yosys read_liberty -lib $::env(EDGEACCESS_CELLS)
yosys read_verilog [file join [file dirname [info script]] .. wrapper sram_wrapper.v]
yosys synth -top sram_wrapper -flatten
yosys dfflibmap -liberty $::env(EDGEACCESS_CELLS)
yosys abc -liberty $::env(EDGEACCESS_CELLS)
yosys opt_clean -purge
yosys check -assert
yosys write_verilog -noattr -noexpr $::env(EDGEACCESS_NETLIST)
