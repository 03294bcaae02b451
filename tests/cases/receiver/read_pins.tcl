# Read a macro pin Liberty, link a design that places the macro, and report the load on one net
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
set_cmd_units -capacitance fF -digits 6
report_net -digits 6 $::env(NET)
