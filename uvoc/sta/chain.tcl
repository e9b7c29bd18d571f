source [file join [file dirname [info script]] common.tcl]

# POCV is switched on before the first timing update, because switching it afterwards ended OpenSTA 3.1
# with a segmentation fault
set quantile $::env(UVOC_STA_POCV_QUANTILE)
if {$quantile ne ""} {
  sta::set_pocv_mode normal
  sta::set_pocv_quantile $quantile
}

source [file join [file dirname [info script]] groups.tcl]

# every point of the path per launch edge into stage 1, arrival and slew in seconds
set kinds [expr {$quantile eq "" ? "max" : "max min"}]
foreach launch {rise fall} {
  set from [expr {$launch eq "rise" ? "fall" : "rise"}]
  foreach kind $kinds {
    set ends [find_timing_paths -unconstrained -path_delay $kind -${from}_from $input -to $output]
    foreach end $ends {
      foreach point [get_property $end points] {
        set edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
        set vertex [lindex [[$point pin] vertices] 0]
        puts "point $launch $kind [get_full_name [$point pin]] $edge [$point arrival] [$vertex slew $edge $kind]"
      }
    }
  }
}
