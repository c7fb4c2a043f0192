# Sign-off timing of the routed esparl_ctrl at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

# parasitics at the corner's end of the kit's RC spread
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CORNER_RCX)
write_spef $::env(CORNER_SPEF)
read_spef $::env(CORNER_SPEF)

# set again here, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set rc [lindex [split [file tail $::env(CORNER_RCX)] .] end-1]
puts "corner $::env(CORNER_NAME) liberty [file rootname [file tail $::env(CORNER_LIB)]] rc $rc divclk $::env(ESPARL_DIVCLK_NS)"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4

# PHOK's own margin, from the port to its falling-edge flop
report_checks -from [get_ports phok] -path_delay min_max -fields {slew cap fanout} -digits 3
foreach delay {max min} {
    set ends [find_timing_paths -from [get_ports phok] -path_delay $delay]
    if {[llength $ends] != 1} {
        error "[llength $ends] $delay paths from phok"
    }
    puts [format "phok slack %s %.4f" $delay [get_property [lindex $ends 0] slack]]
}
