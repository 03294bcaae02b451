# Read the bus's views as an integrator would, and give each named net's wire capacitance in farads
read_liberty $::env(LIBERTY)
read_liberty $::env(MACRO_LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_spef $::env(SPEF)

set scene [sta::cmd_scene]
foreach name $::env(NETS) {
  puts [format "wire_capacitance %s %.9e" $name [[get_nets $name] wire_capacitance $scene max]]
}
