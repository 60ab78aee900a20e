###############################################################################
# Created by write_sdc
###############################################################################
current_design zardo_digital
###############################################################################
# Timing Constraints
###############################################################################
create_clock -name ck2g -period 500.0000 [get_ports {ck2g}]
set_propagated_clock [get_clocks {ck2g}]
create_generated_clock -name ckword -source [get_ports {ck2g}] -divide_by 4 [get_pins {_3146_/Y}]
set_propagated_clock [get_clocks {ckword}]
create_generated_clock -name ckcal -source [get_ports {ck2g}] -divide_by 16 [get_pins {_2479_/Y}]
set_propagated_clock [get_clocks {ckcal}]
create_generated_clock -name ckcal_n -source [get_ports {ck2g}] -divide_by 16 -invert [get_pins {ckcal_n_buffer263/Y}]
set_propagated_clock [get_clocks {ckcal_n}]
set_input_delay 100.0000 -clock [get_clocks {ckcal}] -min -add_delay [get_ports {cmpout}]
set_input_delay 3000.0000 -clock [get_clocks {ckcal}] -max -add_delay [get_ports {cmpout}]
set_input_delay 1600.0000 -clock [get_clocks {ckcal}] -add_delay [get_ports {reg_addr[0]}]
set_input_delay 1600.0000 -clock [get_clocks {ckcal}] -add_delay [get_ports {reg_addr[1]}]
set_input_delay 1600.0000 -clock [get_clocks {ckcal}] -add_delay [get_ports {reg_addr[2]}]
###############################################################################
# Environment
###############################################################################
set_load -pin_load 2.0000 [get_ports {cal_fail}]
set_load -pin_load 2.0000 [get_ports {ckword}]
set_load -pin_load 2.0000 [get_ports {cmpck}]
set_timing_derate -early 0.9500
set_timing_derate -late 1.0500
###############################################################################
# Design Rules
###############################################################################
