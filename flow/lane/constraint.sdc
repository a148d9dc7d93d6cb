# One lane of the slice logic, hardened once and placed sixteen times. Times in ps, loads in fF.

set clk_period 1000

# CLOCKS
# clk_1g comes from the slice's tree, tx_clk is the serializer's own clock and rx_clk the lane's
# receive word clock. All three run at the same rate with no known phase between them.
create_clock -name clk_1g -period $clk_period [get_ports clk_1g]
create_clock -name tx_clk -period $clk_period [get_ports tx_clk]
create_clock -name rx_clk -period $clk_period [get_ports rx_clk]
set_clock_uncertainty 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# Every control input and status output is a register at the macro edge, and so is every pin of the
# data port. The slice's wire gets 60 % of the period, counted from the ideal clock at the lane's
# pin, and the lane's own clock tree and output buffers fit in the rest.
set outside [expr {0.6 * $clk_period}]
set_false_path -from [get_ports {rst_n lane_id*}]
set control [get_ports {pattern* check enable clear train_start recentre_start scan_start scan_slicer* scan_delay_stride* scan_ref_stride* ref_write delay_write write_data* read_field* read_lane* read_page}]
set_input_delay $outside -clock clk_1g $control
set_output_delay $outside -clock clk_1g [get_ports {training scanning trained flagged}]
set_input_delay $outside -clock clk_1g [get_ports {tx_word* word_phase data far align_send align_arm align_go align_fail}]
set_output_delay $outside -clock clk_1g [get_ports {rx_word* align_seen align_flag}]
set_load 2 [all_outputs]

# ANALOG LANE PINS
# The serializer and deserializer sit on the far side of these pins, and their clocks are tx_clk
# and rx_clk at the pins, so both budgets count from the clock's edge at the pin.
source $::env(CAYLO_FLOW)/analog_pins.tcl
set_output_delay -max [expr {$clk_period - $tx_data_settled}] -clock tx_clk [get_ports tx_data*]
set_output_delay -min [expr {-$tx_data_held}] -clock tx_clk [get_ports tx_data*]
set_input_delay -max $rx_data_latest -clock rx_clk [get_ports rx_data*]
set_input_delay -min $rx_data_earliest -clock rx_clk [get_ports rx_data*]

# CHAIN
# Four lanes and the wire to the register block share one period on the read and map chain. The
# lane's own field leaves within the same time as its other outputs, and the chain passes through
# from edge to edge, port buffers included, within 150 ps. The slice times the whole chain.
set chain_in [get_ports {read_in* map_in*}]
set chain_out [get_ports {read_out* map_out*}]
set_max_delay [expr {$clk_period - $outside}] -from [get_clocks clk_1g] -to $chain_out
set_max_delay 150 -from $chain_in -to $chain_out

# The codes drive the DAC and the deskew line, which no clock samples. The slice gives them one
# period from their register's edge to its ports, and half of it is spent inside the lane.
set_max_delay [expr {0.5 * $clk_period}] -ignore_clock_latency -to [get_ports {ref_code* delay_code*}]

# CLOCK-DOMAIN CROSSINGS
# Between clk_1g and the word clock only two-flop synchronisers and buses held by their handshake
# cross. Each such path gets one period of the capturing clock, clock latency left out, and no hold
# check, so the held buses settle before the synchronised toggle that announces them.
set crossing_bound 1000
set word_clock [get_clocks rx_clk]
set_max_delay $crossing_bound -ignore_clock_latency -from $word_clock -to [get_clocks clk_1g]
set_max_delay $crossing_bound -ignore_clock_latency -from [get_clocks clk_1g] -to $word_clock
set_false_path -hold -from $word_clock -to [get_clocks clk_1g]
set_false_path -hold -from [get_clocks clk_1g] -to $word_clock

# The transmit FIFO reads an entry at least half a cycle after its write, and the write pointer is
# sampled half a cycle before the read. The entries, the pointer and the read side's reset get
# 400 ps, clock latency left out, so that either path settles inside that half cycle.
set fifo_bound 400
set_max_delay $fifo_bound -ignore_clock_latency -from [get_clocks clk_1g] -to [get_clocks tx_clk]
set_false_path -hold -from [get_clocks clk_1g] -to [get_clocks tx_clk]
