# Instances of masters that NIPLA_PA_MASTERS does not match are deleted first, because OpenROAD
# reports the pin access time of the whole design only.

proc nipla_env { name } {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "pin_access: $name is not set"
  }
  return $::env($name)
}

proc nipla_file { path what } {
  if { ![file isfile $path] } {
    error "pin_access: $what $path does not exist"
  }
  return $path
}

# DESIGN
set_thread_count 1
foreach lef [nipla_env NIPLA_PA_LEFS] {
  read_lef [nipla_file $lef LEF]
}
read_def [nipla_file [nipla_env NIPLA_PA_DEF] DEF]
set block [ord::get_db_block]

# INSTANCES MEASURED
set masters "*"
if { [info exists ::env(NIPLA_PA_MASTERS)] && $::env(NIPLA_PA_MASTERS) != "" } {
  set masters $::env(NIPLA_PA_MASTERS)
}
foreach inst [$block getInsts] {
  set name [[$inst getMaster] getName]
  set kept 0
  foreach pattern $masters {
    if { [string match $pattern $name] } {
      set kept 1
    }
  }
  if { !$kept } {
    odb::dbInst_destroy $inst
  }
}
set count [llength [$block getInsts]]
if { $count == 0 } {
  error "pin_access: no instance of $masters in the DEF"
}

# PIN ACCESS
set_routing_layers -signal Metal2-Metal5
set start [clock milliseconds]
pin_access -verbose 1
set seconds [expr { ([clock milliseconds] - $start) / 1000.0 }]
puts [format "pin access: %s, %d instances, %.1f s" $masters $count $seconds]
