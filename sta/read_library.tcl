# Read a Liberty and list its cells and arcs; the file comes in $::env(LIBERTY)
read_liberty $::env(LIBERTY)
set library [lindex [get_libs *] 0]
foreach cell [get_lib_cells [get_name $library]/*] {
  puts "cell [get_name $cell]"
  report_lib_cell [get_full_name $cell]
}
