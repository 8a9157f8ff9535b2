proc slack_ns {path_end} {
  return [sta::time_sta_ui [$path_end slack]]
}

proc pin_name {pin} {
  return [get_full_name $pin]
}

# One line for a group, naming the worst endpoint only where it fails
proc report_group {corner check group} {
  set delay [expr {$check eq "setup" ? "max" : "min"}]
  set ends [find_timing_paths -path_delay $delay -path_group [list $group] -group_path_count 1]
  if {![llength $ends]} {
    return 0
  }
  set worst [lindex $ends 0]
  set slack [slack_ns $worst]
  set line [format "%-5s %-5s %-22s %9.2f ns" $corner $check $group $slack]
  if {$slack < 0} {
    append line "  (endpoint [pin_name [$worst pin]])"
  }
  puts $line
  return 1
}

# Paths through the ports, which OpenSTA puts in the group of their clock
proc report_ports {corner check label from to} {
  set delay [expr {$check eq "setup" ? "max" : "min"}]
  set ends [find_timing_paths -path_delay $delay -from $from -to $to -group_path_count 1]
  if {![llength $ends]} {
    return
  }
  set worst [lindex $ends 0]
  foreach path_end $ends {
    if {[$path_end slack] < [$worst slack]} {
      set worst $path_end
    }
  }
  set clock [get_name [get_property $worst endpoint_clock]]
  puts [format "%-5s %-5s %-22s %9.2f ns  (%s, %s to %s)" $corner $check $label [slack_ns $worst] $clock \
          [pin_name [get_property $worst startpoint]] [pin_name [$worst pin]]]
}

proc main {} {
  foreach name {CORNER LIBERTY ODB SDC CHECKS} {
    if {![info exists ::env(LOGIC_TIMING_$name)]} {
      error "LOGIC_TIMING_$name is not set"
    }
  }
  set corner $::env(LOGIC_TIMING_CORNER)
  foreach file [list $::env(LOGIC_TIMING_LIBERTY) $::env(LOGIC_TIMING_ODB) $::env(LOGIC_TIMING_SDC)] {
    if {![file readable $file]} {
      error "$file cannot be read"
    }
  }

  # The SDC's port budgets count from the clocks themselves while the tree is not built.
  read_liberty $::env(LOGIC_TIMING_LIBERTY)
  read_db $::env(LOGIC_TIMING_ODB)
  read_sdc $::env(LOGIC_TIMING_SDC)
  foreach clock [all_clocks] {
    if {[get_property $clock is_propagated]} {
      error "clock [get_name $clock] is propagated, but the netlist has no tree"
    }
  }

  if {![llength $::env(LOGIC_TIMING_CHECKS)]} {
    error "LOGIC_TIMING_CHECKS names no check"
  }
  foreach check $::env(LOGIC_TIMING_CHECKS) {
    if {$check ni {setup hold}} {
      error "unknown check '$check'"
    }
    set timed {}
    foreach group [sta::path_group_names] {
      if {$group eq "unconstrained"} {
        continue
      }
      if {[report_group $corner $check $group]} {
        lappend timed $group
      }
    }
    foreach clock [all_clocks] {
      if {[get_name $clock] ni $timed} {
        error "no $check path is timed in the group of clock [get_name $clock]"
      }
    }

    report_ports $corner $check "inputs to outputs" [all_inputs] [all_outputs]
    report_ports $corner $check "inputs to registers" [all_inputs] [all_registers -data_pins]
    report_ports $corner $check "registers to outputs" [all_registers -clock_pins] [all_outputs]
  }
}

if {[catch main message]} {
  puts stderr "logic_timing: $message"
  exit 1
}
exit 0
