# Arrival at one output port for one input port's edge; the design and the case come from the environment

# Edges
foreach name {INPUT_EDGE OUTPUT_EDGE} {
  if {$::env($name) ni {rise fall}} {
    error "$name is '$::env($name)', not rise or fall"
  }
}

# Design and case
read_liberty $::env(LIBERTY)
read_verilog $::env(NETLIST)
link_design $::env(TOP)
read_sdc $::env(SDC)

# We ask for the unconstrained path and set no clock: the input then arrives at 0 with its
# set_input_transition slew, and the arrival is the plain sum of the arc delays, with no
# launch edge, latency or output delay in it.
set ends [find_timing_paths -path_delay max -unconstrained \
  -$::env(INPUT_EDGE)_from [get_ports $::env(INPUT)] \
  -$::env(OUTPUT_EDGE)_to [get_ports $::env(OUTPUT)]]

# An empty list is no path: case analysis blocks it, or the cells cannot make these edges
if {[llength $ends] == 0} {
  puts "no path"
} else {
  # data_arrival_time is in seconds at full precision; the arrival property of a path has six digits only
  set end [lindex $ends 0]
  set seconds [$end data_arrival_time]
  puts [format "arrival %.9f %s" [sta::time_sta_ui $seconds] [sta::unit_scale_abbrev_suffix time]]

  # the pins the path runs through, in order
  foreach point [get_property $end points] {
    puts "through [get_full_name [get_property $point pin]]"
  }
}
