source [file join [file dirname [info script]] link.tcl]

# POCV is switched on before the first timing update, because switching it afterwards ended OpenSTA 3.1
# with a segmentation fault
set quantile $::env(UVOC_STA_POCV_QUANTILE)
if {$quantile ne ""} {
  sta::set_pocv_mode normal
  sta::set_pocv_quantile $quantile
}

set_cmd_units -time ns -capacitance pF
set input [get_ports $::env(UVOC_STA_INPUT)]
set output [get_ports $::env(UVOC_STA_OUTPUT)]
set_input_transition $::env(UVOC_STA_SLEW) $input
foreach port [split $::env(UVOC_STA_LOADED)] {
  set_load $::env(UVOC_STA_LOAD) [get_ports $port]
}

source [file join [file dirname [info script]] groups.tcl]

# the stage output of every path per input edge, arrival and slew in seconds
set kinds [expr {$quantile eq "" ? "max" : "max min"}]
set pin $::env(UVOC_STA_STAGES)/$::env(UVOC_STA_PIN_OUTPUT)
foreach from {rise fall} {
  foreach kind $kinds {
    foreach end [find_timing_paths -unconstrained -path_delay $kind -${from}_from $input -to $output] {
      foreach point [get_property $end points] {
        if {[get_full_name [$point pin]] ne $pin} {
          continue
        }
        set edge [expr {[$point edge] eq "^" ? "rise" : "fall"}]
        set vertex [lindex [[$point pin] vertices] 0]
        puts "point $from $kind $edge [$point arrival] [$vertex slew $edge $kind]"
      }
    }
  }
}
