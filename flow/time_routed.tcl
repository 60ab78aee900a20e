# ==============================================================================
# time_routed.tcl : OpenSTA of the routed logic at one corner
# ==============================================================================

foreach library $::env(TIMING_LIBS) {
    read_liberty $library
}
read_verilog $::env(TIMING_NETLIST)
link_design zardo_digital
read_sdc $::env(TIMING_SDC)
read_spef $::env(TIMING_SPEF)
set_propagated_clock [all_clocks]
set sta_recovery_removal_checks_enabled 1

# Reports, one a file
proc report_to {name args} {
    sta::redirect_file_begin [file join $::env(TIMING_REPORTS) $name]
    {*}$args
    sta::redirect_file_end
}

report_to units.rpt       report_units
report_to clocks.rpt      report_clock_properties
report_to setup.rpt       report_checks -path_delay max -group_path_count 1 -digits 3
report_to hold.rpt        report_checks -path_delay min -group_path_count 1 -digits 3
report_to check_setup.rpt check_setup -verbose
