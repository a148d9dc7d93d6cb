# One lane of the slice logic, hardened once and placed sixteen times. Times in ps, loads in fF.

set period_1g 1000
set period_500 2000
set period_rx 1000

# CLOCKS
create_clock -name clk_1g -period $period_1g [get_ports clk_1g]
create_clock -name clk_500 -period $period_500 [get_ports clk_500]
create_clock -name rx_clk -period $period_rx [get_ports rx_clk]
set_clock_uncertainty 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Inputs come from the register block and outputs go to it or to the slice's ports. The slice's
# own paths to and from the lane are timed again at the top, so these budgets only share the period.
set_false_path -from [get_ports {rst_n lane_id*}]
set control [get_ports {middle pattern* check enable clear train_start scan_start scan_slicer* scan_delay_stride* scan_ref_stride* ref_write delay_write write_data*}]
set_input_delay [expr {0.4 * $period_1g}] -clock clk_1g $control
set_output_delay [expr {0.4 * $period_1g}] -clock clk_1g [get_ports {tx_data* ref_code* delay_code* status* errors* words* training scanning trained flagged map_write map_address* map_data*}]
set_input_delay [expr {0.2 * $period_rx}] -clock rx_clk [get_ports rx_data*]
set_load 2 [all_outputs]

# CLOCK-DOMAIN CROSSINGS
# Between clk_1g and the word clock only two-flop synchronisers and buses held by their handshake
# cross. Each such path gets one period of the capturing clock, clock latency left out, and no hold
# check, so the held buses settle before the synchronised toggle that announces them.
set crossing_bound 1000
set core_clocks [get_clocks {clk_1g clk_500}]
set word_clock [get_clocks rx_clk]
set_max_delay $crossing_bound -ignore_clock_latency -from $word_clock -to $core_clocks
set_max_delay $crossing_bound -ignore_clock_latency -from $core_clocks -to $word_clock
set_false_path -hold -from $word_clock -to $core_clocks
set_false_path -hold -from $core_clocks -to $word_clock
