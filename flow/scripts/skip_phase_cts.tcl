source [file join [file dirname [info script]] chain_nets.tcl]

# A clock buffer would swallow a latch-enable pulse, so TritonCTS skips the
# phase nets and the compiler's own CLK path into the generators.
set skipped [lsort [lmap net [nipla_clock_path_nets] { $net getName }]]
set_cts_config -skip_nets $skipped
puts "cts skips [llength $skipped] nets: $skipped"
