source [file join [file dirname [info script]] link.tcl]

set_cmd_units -time ns -capacitance pF
set input [get_ports $::env(UVOC_STA_INPUT)]
set output [get_ports $::env(UVOC_STA_OUTPUT)]
set_input_transition -rise $::env(UVOC_STA_SLEW_RISE) $input
set_input_transition -fall $::env(UVOC_STA_SLEW_FALL) $input
