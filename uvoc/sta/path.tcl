source [file join [file dirname [info script]] common.tcl]
set_load $::env(UVOC_PATH_LOAD) $output

# unconstrained, no clock; an edge blocked by the constants prints nothing
foreach launch {rise fall} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -path_delay max \
                -${launch}_from $input -${edge}_to $output]
    foreach end $ends {
      set point [lindex [get_property $end points] end]
      puts "arrival $launch $edge [get_property $point arrival]"
    }
  }
}
