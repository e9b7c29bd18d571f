# the group the side pins select, "1" when it has no when
# Every other edge into the stage output is disabled as well, because OpenSTA still takes the
# output slew as the worst over edges that the constants switch off.
foreach stage [split $::env(UVOC_STA_STAGES)] {
  set related [get_full_name [get_pins $stage/$::env(UVOC_STA_PIN_RELATED)]]
  foreach edge [get_timing_edges -to [get_pins $stage/$::env(UVOC_STA_PIN_OUTPUT)]] {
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
