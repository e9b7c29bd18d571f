# supplies first, because global_connect skips dont_touch cells and nets
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPWR$} -power
add_global_connection -net VPWR -inst_pattern {.*} -pin_pattern {^VPB$}
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VGND$} -ground
add_global_connection -net VGND -inst_pattern {.*} -pin_pattern {^VNB$}
global_connect

# The supply nets stay free, so that the tap and fill cells added later are still connected.
set_dont_touch [get_cells *]
foreach net [get_nets *] {
  if { [lsearch -exact {VPWR VGND} [get_full_name $net]] < 0 } {
    set_dont_touch $net
  }
}
