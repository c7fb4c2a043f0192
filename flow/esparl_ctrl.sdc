# esparl_ctrl timing constraints

set refclk_period 20.0
set divclk_period 4.0

# clocks
create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name divclk -period $divclk_period [get_ports divclk]
set_clock_uncertainty 0.1 [all_clocks]

# sign-off derate, also seen by the flow's repairs
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# APB port and the analog controls, both on REFCLK
set apb_inputs [get_ports {psel penable pwrite paddr[*] pwdata[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_delay -clock refclk -max [expr 0.3 * $refclk_period] $apb_inputs
set_input_delay -clock refclk -min 0.0 $apb_inputs
set_output_delay -clock refclk -max [expr 0.3 * $refclk_period] [all_outputs]
set_output_delay -clock refclk -min 0.0 [all_outputs]
set_load 0.02 [all_outputs]

# The Gray count crosses from DIVCLK into the REFCLK synchroniser. Only its skew matters, so
# the bus is held to one DIVCLK period and carries no hold check.
set_max_delay $divclk_period -ignore_clock_latency -from [get_clocks divclk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks refclk]

# PHOK comes from the analog PFD and rst_n from outside, both asynchronous to either clock and
# both taken through two-flop synchronisers. They get a nominal input delay so that their paths
# are timed at all, and are then bounded the same way as the Gray count.
set async_inputs [get_ports {phok rst_n}]
set_input_delay -clock refclk 0.0 $async_inputs
set_max_delay $divclk_period -ignore_clock_latency -from $async_inputs
set_false_path -hold -from $async_inputs
