# ==============================================================================
# clock_sources.tcl : divided clock sources, kept through CTS
# ==============================================================================

# The divided clocks start on the inverters behind the divider registers.
# repair_clock_inverters would clone those inverters next to their loads and
# move the generated clocks onto the clones, so they are kept as they are.
foreach clock {ckword ckcal} {
    foreach pin [get_property [get_clocks $clock] sources] {
        set_dont_touch [get_cells -of_objects $pin]
    }
}

# Synthesis clocks the comparator capture register (negedge ckcal) straight
# from the divider register's QN. A generated clock on that pin crashes the
# tree builder, so the register gets a buffer of its own and the clock is
# placed on the buffer.
set ckcal_gate [get_cells -of_objects [get_property [get_clocks ckcal] sources]]
set divider_qn [get_nets -of_objects [get_pins -of_objects $ckcal_gate -filter "direction == input"]]
set capture_clocks [get_pins -of_objects $divider_qn -filter "is_register_clock == 1"]
set buffer [insert_buffer -buffer_cell BUFx2_ASAP7_75t_R -load_pins $capture_clocks \
                -buffer_name ckcal_n_buffer -net_name ckcal_n]
set_dont_touch $buffer
create_generated_clock -name ckcal_n -source [get_ports ck2g] -divide_by 16 -invert \
    [get_pins -of_objects $buffer -filter "direction == output"]
