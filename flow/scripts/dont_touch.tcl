source [file join [file dirname [info script]] chain_nets.tcl]

# global_connect skips dont_touch instances, so the rails are joined first.
add_global_connection -net VDD -pin_pattern {^VDD$} -power
add_global_connection -net VSS -pin_pattern {^VSS$} -ground
global_connect

set held [nipla_held_instances]
set nets [concat [nipla_clock_path_nets] [nipla_tie_nets]]
foreach inst $held {
  $inst setDoNotTouch 1
}
foreach net $nets {
  $net setDoNotTouch 1
}
puts "dont_touch: [llength $held] instances, [llength $nets] nets,\
  phase nets [lsort [lmap net [nipla_phase_nets] { $net getName }]]"
