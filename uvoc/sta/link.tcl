foreach library [split $::env(UVOC_STA_LIBERTY) "\n"] {
  read_liberty $library
}
read_verilog $::env(UVOC_STA_VERILOG)
link_design $::env(UVOC_STA_TOP)
