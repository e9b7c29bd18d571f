create_clock -name ring -period 10
set_output_delay 0 -clock ring [get_ports Y]

# open the loop at stage 1
set_disable_timing -from A -to Y [get_cells stage1]
