# Read one Liberty file (path in EDGEACCESS_LIBERTY) and list its cells
read_liberty $::env(EDGEACCESS_LIBERTY)
foreach cell [get_lib_cells */*] {
  puts "cell [get_full_name $cell]"
}
