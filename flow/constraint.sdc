# The slice around its sixteen lane macros. Times in ps, loads in fF.

source /opt/signoff/sdc.tcl

set lanes 16
set clk_period 1000

# CLOCKS
# clk_1g has one tree for the register block and every lane. Each lane's serializer clock and word
# clock reach only that lane, with no known phase to clk_1g.
create_clock -name clk_1g -period $clk_period [get_ports clk_1g]
for {set k 0} {$k < $lanes} {incr k} {
  create_clock -name tx_clk_$k -period $clk_period [get_ports "tx_clk\[$k\]"]
  create_clock -name rx_clk_$k -period $clk_period [get_ports "rx_clk\[$k\]"]
}
set_clock_uncertainty 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05
set_load 2 [all_outputs]

# REGISTER PORT
# The host sits on the same clk_1g, so its times count from the mean arrival at the register
# block once the tree is built.
set host [at_mean_arrival clk_1g]
set_false_path -from [get_ports rst_n]
set_input_delay {*}$host [expr {0.2 * $clk_period}] [get_ports {reg_write reg_read reg_addr* reg_wdata*}]
set_output_delay {*}$host [expr {0.2 * $clk_period}] [get_ports {reg_rdata* reg_rvalid}]

# DATA PORT
# The words and their handshake belong to the same host on clk_1g and get the register port's
# budget. Each lane takes and launches its words in registers at its edge, beside their ports.
set_input_delay {*}$host [expr {0.2 * $clk_period}] [get_ports tx_word*]
set_output_delay {*}$host [expr {0.2 * $clk_period}] [get_ports {rx_word* tx_ready rx_valid}]

# LANE PORTS
# Each serializer takes tx_data on its own clock and each deserializer launches rx_data on its word
# clock. Those clocks are the ports' own, so the budgets count from the edge at the port. The codes
# drive the DAC and the deskew line, which no clock samples, so they get one period from their
# register's clock edge.
source $::env(CAYLO_FLOW)/analog_pins.tcl
set_max_delay $clk_period -ignore_clock_latency -to [get_ports {ref_code* delay_code*}]
for {set k 0} {$k < $lanes} {incr k} {
  set transmit {}
  set receive {}
  for {set b [expr {16 * $k}]} {$b < 16 * ($k + 1)} {incr b} {
    lappend transmit "tx_data\[$b\]"
    lappend receive "rx_data\[$b\]"
  }
  set_output_delay -max [expr {$clk_period - $tx_data_settled}] -clock tx_clk_$k [get_ports $transmit]
  set_output_delay -min [expr {-$tx_data_held}] -clock tx_clk_$k [get_ports $transmit]
  set_input_delay -max $rx_data_latest -clock rx_clk_$k [get_ports $receive]
  set_input_delay -min $rx_data_earliest -clock rx_clk_$k [get_ports $receive]
}

# CLOCK-DOMAIN CROSSINGS
# Every crossing between clk_1g and a lane's serializer or word clock lies inside the lane and is
# bounded by the lane's own constraints. At this level those clocks reach only their lane.
