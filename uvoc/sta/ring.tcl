source [file join [file dirname [info script]] common.tcl]
set_load -rise $::env(UVOC_RING_LOAD_RISE) $output
set_load -fall $::env(UVOC_RING_LOAD_FALL) $output

source [file join [file dirname [info script]] groups.tcl]

# arrivals and slews in seconds, an edge blocked by the constants prints nothing
foreach launch {rise fall} {
  foreach edge {rise fall} {
    set ends [find_timing_paths -unconstrained -path_delay max \
                -${launch}_from $input -${edge}_to $output]
    foreach end $ends {
      set point [lindex [get_property $end points] end]
      set vertex [lindex [[$point pin] vertices] 0]
      puts "arrival_$launch [$point arrival]"
      puts "edge_$launch $edge"
      puts "slew_$edge [$vertex slew $edge max]"
    }
  }
}
