# Delay calculation of each bit's driver arc and wire on the bus's SPEF; the design and the bits come from the environment

# Design, constraints and parasitics
read_liberty $::env(LIBERTY)
read_liberty $::env(MACRO_LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)
read_spef $::env(SPEF)

puts "time_unit [sta::unit_scale_abbrev_suffix time]"
set scene [sta::cmd_scene]

# BITS holds one driver input pin, driver output pin and macro pin per bit
foreach {input output load} $::env(BITS) {
  puts "bit $output"
  report_dcalc -from [get_pins $input] -to [get_pins $output] -digits 6

  # report_dcalc passes over edges of role wire, so the wire's delay is read off the edge
  # itself: the value the arrival adds for it, in seconds.
  set to_pin [get_pins $load]
  foreach from_vertex [[get_pins $output] vertices] {
    foreach to_vertex [$to_pin vertices] {
      set iter [$from_vertex out_edge_iterator]
      while {[$iter has_next]} {
        set edge [$iter next]
        if {[$edge to] == $to_vertex && [$edge role] == "wire"} {
          foreach arc [$edge timing_arcs] {
            puts [format "wire %s %s %.9e" [$arc from_edge] [$arc to_edge] [$edge arc_delay $arc $scene max]]
          }
        }
      }
      $iter finish
    }
  }
  puts "end"
}
