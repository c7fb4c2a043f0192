# Sign-off timing of the routed esparl_ctrl at one corner

read_liberty $::env(CORNER_LIB)
read_db $::env(FLOW_RESULTS)/6_final.odb
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $::env(FLOW_RESULTS)/6_final.spef

# set again here, whatever the SDC holds
set_timing_derate -early 0.95
set_timing_derate -late 1.05

puts "corner $::env(CORNER_NAME) liberty [file rootname [file tail $::env(CORNER_LIB)]]"
check_setup -verbose
report_checks -path_delay max -group_path_count 3 -fields {slew cap fanout} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap fanout} -digits 3
report_worst_slack -max -digits 4
report_worst_slack -min -digits 4
