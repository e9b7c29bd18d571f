source [file join [file dirname [info script]] link.tcl]
set_cmd_units -time ns -capacitance pF
set_input_transition $::env(UVOC_STA_SLEW) [all_inputs]
set_load $::env(UVOC_PATH_LOAD) [all_outputs]

# one point a line, in seconds: pin, edge mark, arrival, slew
proc print_points {launch end} {
  puts "path $launch"
  foreach point [get_property $end points] {
    set pin [$point pin]
    set mark [$point edge]
    set edge [expr {$mark eq "^" ? "rise" : "fall"}]
    set vertex [lindex [$pin vertices] 0]
    puts "point [get_full_name $pin] $mark [$point arrival] [$vertex slew $edge max]"
  }
}

if {![info exists ::env(UVOC_PATH_CASES)]} {
  # the worst paths of each launch edge
  foreach launch {rise fall} {
    set ends [find_timing_paths -unconstrained -path_delay max -sort_by_slack \
                -group_path_count $::env(UVOC_PATH_COUNT) -endpoint_path_count $::env(UVOC_PATH_COUNT) \
                -unique_paths_to_endpoint -${launch}_from [all_inputs] -to [all_outputs]]
    foreach end $ends {
      print_points $launch $end
    }
  }
} else {
  # one path with the other inputs held by the vector; a group whose when the vector makes false is
  # disabled, and so is the default group of an arc that has conditional ones
  set sta_cond_default_arcs_enabled 0
  foreach line [split $::env(UVOC_PATH_CASES) "\n"] {
    lassign $line kind name level
    if {$kind eq "port"} {
      set_case_analysis $level [get_ports $name]
    } else {
      set_case_analysis $level [get_pins $name]
    }
  }
  # every other edge into a stage output is disabled as well, because OpenSTA still takes the
  # output slew as the worst over edges that the constants switch off
  set through {}
  foreach {into out} [split $::env(UVOC_PATH_THROUGH) "\n"] {
    lassign $into from from_edge
    lassign $out to to_edge
    set instance [file dirname $from]
    set related [get_full_name [get_pins $from]]
    foreach edge [get_timing_edges -to [get_pins $to]] {
      if {[get_full_name [[$edge from] pin]] ne $related
          || [$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
        set_disable_timing $edge
        continue
      }
      puts "cond $instance [$edge cond]"
    }
    lappend through -${from_edge}_through [get_pins $from] -${to_edge}_through [get_pins $to]
  }
  set launch $::env(UVOC_PATH_LAUNCH)
  set ends [find_timing_paths -unconstrained -path_delay max \
              -${launch}_from [get_ports $::env(UVOC_PATH_FROM)] {*}$through \
              -$::env(UVOC_PATH_EDGE)_to [get_ports $::env(UVOC_PATH_TO)]]
  foreach end $ends {
    print_points $launch $end
  }
}
