# ==============================================================================
# constraint.sdc : clocks and ports of the ZARDO logic, in ps and fF
# ==============================================================================

current_design zardo_digital

# ------------------------------------------------------------------------------
# Clocks
# ------------------------------------------------------------------------------

set ck2g_period 500
create_clock -name ck2g -period $ck2g_period [get_ports ck2g]

# The divided clocks are defined on the gates that drive ckword and cmpck.
# The tree builder stops on a generated clock placed on a divider register's
# own output.
set ckword_driver [get_pins -of_objects [get_nets ckword] -filter "direction == output"]
set ckcal_driver  [get_pins -of_objects [get_nets cmpck]  -filter "direction == output"]
create_generated_clock -name ckword -source [get_ports ck2g] -divide_by 4  $ckword_driver
create_generated_clock -name ckcal  -source [get_ports ck2g] -divide_by 16 $ckcal_driver

# clock_sources.tcl adds ckcal_n, the inverse of ckcal, once the netlist is
# loaded in the floorplan step

set ckword_period [expr {4 * $ck2g_period}]
set ckcal_period  [expr {16 * $ck2g_period}]

# ------------------------------------------------------------------------------
# On-chip variation
# ------------------------------------------------------------------------------

set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ------------------------------------------------------------------------------
# Ports
# ------------------------------------------------------------------------------

set io_share 0.2

set cal_inputs  [get_ports {reg_addr[*] reg_wdata[*] reg_we}]
set cal_outputs [get_ports {reg_rdata[*] term[*] swing[*] trim[*] selterm selcur seltrim
                            pre[*] main[*] post[*] data_en cal_step[*] cal_fail fail_step[*] fail_range}]

set_input_delay  [expr {$io_share * $ckword_period}] -clock ckword [get_ports {word[*] word_sel}]
set_input_delay  [expr {$io_share * $ckcal_period}]  -clock ckcal  $cal_inputs
set_output_delay [expr {$io_share * $ck2g_period}]   -clock ck2g   [get_ports {d[*]}]
set_output_delay [expr {$io_share * $ckcal_period}]  -clock ckcal  $cal_outputs

# The comparator fires on the rising edge of cmpck and is taken on the falling
# edge, so its decision may use up to 3 ns of the 4 ns half period.
set_input_delay -max 3000 -clock ckcal [get_ports cmpout]
set_input_delay -min 100  -clock ckcal [get_ports cmpout]

# ckword and cmpck leave as clocks and get no output delay. rst_n clears the
# first reset stage only, asynchronously.
set_false_path -from [get_ports rst_n]

set_driving_cell -lib_cell BUFx2_ASAP7_75t_R -pin Y [all_inputs]
set_load 2 [all_outputs]
