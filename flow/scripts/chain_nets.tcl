# HELD CELLS
# The resizer removes cells whose function is a buffer (kit delay cells, kit
# buffers used as delays, setf filters). The phase generators and their whole
# CLK fan-in are held with these, together with every net on them.
set ::nipla_held_masters {sg13g2_dly* pl_pgen_* pl_phgen* setf_*}
set ::nipla_phase_masters {pl_pgen_* pl_phgen*}

proc nipla_master_matches { inst patterns } {
  set name [[$inst getMaster] getName]
  foreach pattern $patterns {
    if { [string match $pattern $name] } {
      return 1
    }
  }
  return 0
}

proc nipla_signal_nets { inst direction } {
  set nets {}
  foreach iterm [$inst getITerms] {
    set net [$iterm getNet]
    if { $net == "NULL" || [$net getSigType] in {POWER GROUND} } {
      continue
    }
    if { [$iterm getIoType] == $direction } {
      lappend nets $net
    }
  }
  return $nets
}

proc nipla_phase_generators { } {
  set generators {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [nipla_master_matches $inst $::nipla_phase_masters] } {
      lappend generators $inst
    }
  }
  if { [llength $generators] == 0 } {
    error "no phase generator ($::nipla_phase_masters) in the netlist"
  }
  return $generators
}

# Phase generators, every cell in their CLK fan-in up to the ports, and
# every cell of a held type elsewhere.
proc nipla_held_instances { } {
  set held {}
  set nets {}
  foreach inst [nipla_phase_generators] {
    dict set held $inst 1
    lappend nets {*}[nipla_signal_nets $inst INPUT]
  }
  while { [llength $nets] > 0 } {
    set nets [lassign $nets net]
    foreach iterm [$net getITerms] {
      set inst [$iterm getInst]
      if { [$iterm getIoType] == "OUTPUT" && ![dict exists $held $inst] } {
        dict set held $inst 1
        lappend nets {*}[nipla_signal_nets $inst INPUT]
      }
    }
  }
  foreach inst [[ord::get_db_block] getInsts] {
    if { [nipla_master_matches $inst $::nipla_held_masters] } {
      dict set held $inst 1
    }
  }
  return [dict keys $held]
}

proc nipla_phase_nets { } {
  set nets {}
  foreach inst [nipla_phase_generators] {
    lappend nets {*}[nipla_signal_nets $inst OUTPUT]
  }
  if { [llength $nets] == 0 } {
    error "no phase net: no phase generator output is connected"
  }
  return [lsort -unique $nets]
}

# The phase nets and the CLK path into the generators, as the compiler wrote them.
proc nipla_clock_path_nets { } {
  set nets {}
  foreach inst [nipla_held_instances] {
    lappend nets {*}[nipla_signal_nets $inst INPUT] {*}[nipla_signal_nets $inst OUTPUT]
  }
  return [lsort -unique $nets]
}

# Tie outputs, which the resizer would split or buffer by fanout.
proc nipla_tie_nets { } {
  set nets {}
  foreach inst [[ord::get_db_block] getInsts] {
    if { [string match sg13g2_tie* [[$inst getMaster] getName]] } {
      lappend nets {*}[nipla_signal_nets $inst OUTPUT]
    }
  }
  return [lsort -unique $nets]
}
