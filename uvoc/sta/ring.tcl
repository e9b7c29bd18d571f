source [file join [file dirname [info script]] common.tcl]
set_load -rise $::env(UVOC_RING_LOAD_RISE) $output
set_load -fall $::env(UVOC_RING_LOAD_FALL) $output

# the group the side pins select, "1" when it has no when
# Every other edge into the stage output is disabled as well, because OpenSTA still takes the
# output slew as the worst over edges that the constants switch off.
foreach stage [split $::env(UVOC_RING_STAGES)] {
  set related [get_full_name [get_pins $stage/$::env(UVOC_RING_PIN_RELATED)]]
  foreach edge [get_timing_edges -to [get_pins $stage/$::env(UVOC_RING_PIN_OUTPUT)]] {
    if {[get_full_name [[$edge from] pin]] ne $related
        || [$edge is_disabled_constant] || [$edge is_disabled_cond_default]} {
      set_disable_timing $edge
      continue
    }
    set cond [$edge cond]
    if {$cond eq ""} {
      set cond 1
    }
    puts "when_$stage $cond"
  }
}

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
