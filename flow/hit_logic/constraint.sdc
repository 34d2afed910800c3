current_design hit_logic

# CLOCKS
set period 25.0
create_clock -name CLK -period $period [get_ports CLK]

# The comparator's rising edge clocks both latches at any time in a crossing, at most once per
# crossing, so COMP gets a clock of the crossing's period with no fixed phase to CLK.
create_clock -name COMP -period $period [get_ports COMP]

set_clock_uncertainty 0.1 [all_clocks]
set_clock_transition 0.2 [all_clocks]

# PORTS
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_input_transition 0.2 [all_inputs]
set_load 0.02 [all_outputs]
set_input_delay [expr {0.2 * $period}] -clock CLK [get_ports {RST_N EN}]
set_output_delay [expr {0.2 * $period}] -clock CLK [get_ports HIT]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# COMP AND CLK CROSSINGS
# COMP has no phase to CLK, so these paths get a bound instead of a setup and hold check.
# A comparator edge is lost, not counted in the next crossing, if it comes closer to the CLK
# edge than the path from the latches to the HIT flop (before the edge) or from the phase
# flop to the latches' clears (after it). Each bound holds one side of that window to
# 1.5 ns from the clock pins.
set_max_delay 1.5 -ignore_clock_latency -from [get_clocks COMP] -to [get_clocks CLK]
set_false_path -hold -from [get_clocks COMP] -to [get_clocks CLK]
set_max_delay 1.5 -ignore_clock_latency -from [get_clocks CLK] -to [get_clocks COMP]
set_false_path -hold -from [get_clocks CLK] -to [get_clocks COMP]

# EN changes only while RST_N is low, and the crossings just after RST_N rises are not
# counted, so neither port is timed against the comparator.
set_false_path -from [get_ports {RST_N EN}] -to [get_clocks COMP]
