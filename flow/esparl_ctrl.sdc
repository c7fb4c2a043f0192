# esparl_ctrl timing constraints

# DIVCLK's period is the bound of the corner being timed (flow/divclk_bounds.mk), which
# flow/run.sh and config.mk pass in ESPARL_DIVCLK_NS.
set refclk_period 20.0
set divclk_period $::env(ESPARL_DIVCLK_NS)

# clocks
create_clock -name refclk -period $refclk_period [get_ports refclk]
create_clock -name divclk -period $divclk_period [get_ports divclk]
set_clock_uncertainty 0.1 [all_clocks]

# REF may have any duty from 30 to 70%, so REFCLK's falling edge can sit 4 ns either side of
# the 50% point. Paths between its two edges (the PHOK capture) carry that as uncertainty.
set_clock_uncertainty 4.1 -rise_from refclk -fall_to refclk
set_clock_uncertainty 4.1 -fall_from refclk -rise_to refclk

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

# PHOK comes from the fd's flip-flop on REFI, which follows REF through the ref_buffer's delay
# line and flip-flop, while REFCLK follows REF through one buffer. It therefore changes after
# REFCLK rises at the port, by well under the 3 ns given here, and is captured on the falling
# edge.
set phok_port [get_ports phok]
set_input_delay -clock refclk -max 3.0 $phok_port
set_input_delay -clock refclk -min 0.0 $phok_port

# The Gray count crosses from DIVCLK into the REFCLK synchroniser. Only its skew matters, so
# the bus is held to one DIVCLK period and carries no hold check.
set_max_delay $divclk_period -ignore_clock_latency -from [get_clocks divclk] -to [get_clocks refclk]
set_false_path -hold -from [get_clocks divclk] -to [get_clocks refclk]

# rst_n comes from outside, asynchronous to either clock, through its own synchroniser. It
# gets a nominal input delay so that its paths are timed at all, and is then bounded the same
# way as the Gray count.
set reset_port [get_ports rst_n]
set_input_delay -clock refclk 0.0 $reset_port
set_max_delay $divclk_period -ignore_clock_latency -from $reset_port
set_false_path -hold -from $reset_port
