foreach library [split $::env(UVOC_PATH_LIBERTY) "\n"] {
  read_liberty $library
}
read_verilog $::env(UVOC_PATH_VERILOG)
link_design $::env(UVOC_PATH_TOP)

set_cmd_units -time ns -capacitance pF
set input [get_ports $::env(UVOC_PATH_INPUT)]
set output [get_ports $::env(UVOC_PATH_OUTPUT)]
set_input_transition -rise $::env(UVOC_PATH_SLEW_RISE) $input
set_input_transition -fall $::env(UVOC_PATH_SLEW_FALL) $input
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
