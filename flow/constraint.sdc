# The slice around its sixteen lane macros. Times in ps, loads in fF, as the asap7 Liberty gives them.

set lanes 16
set period_1g 1000
set period_500 2000
set period_rx 1000

# CLOCKS
# clk_500 is divided from clk_1g ahead of the slice, so the two are timed as one family with aligned
# edges. Each lane's word clock comes from its own deserializer, with no known phase to clk_1g.
create_clock -name clk_1g -period $period_1g [get_ports clk_1g]
create_clock -name clk_500 -period $period_500 [get_ports clk_500]
for {set k 0} {$k < $lanes} {incr k} {
  create_clock -name rx_clk_$k -period $period_rx [get_ports "rx_clk\[$k\]"]
}
set_clock_uncertainty 20 [all_clocks]

# DERATE
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# PORTS
# The register host and the serializer sit on the same balanced clk_1g tree as the slice, so their
# times count from the clock at a lane's clock pin, which carries the slice's own insertion delay.
# The codes drive the DAC and the deskew line, which no clock samples, so they get one period from
# their register's clock edge.
set tree_pin [get_pins {lanes\[0\].lane_logic/clk_1g}]
set_false_path -from [get_ports rst_n]
set_input_delay [expr {0.2 * $period_1g}] -clock clk_1g -reference_pin $tree_pin [get_ports {reg_write reg_read reg_addr* reg_wdata*}]
set_output_delay [expr {0.2 * $period_1g}] -clock clk_1g -reference_pin $tree_pin [get_ports {reg_rdata* reg_rvalid tx_data*}]
set_max_delay $period_1g -ignore_clock_latency -to [get_ports {ref_code* delay_code*}]
for {set k 0} {$k < $lanes} {incr k} {
  set bits {}
  for {set b [expr {16 * $k}]} {$b < 16 * ($k + 1)} {incr b} {
    lappend bits "rx_data\[$b\]"
  }
  set_input_delay [expr {0.2 * $period_rx}] -clock rx_clk_$k [get_ports $bits]
}

# CLOCK-DOMAIN CROSSINGS
# Every crossing between clk_1g and a word clock lies inside a lane and is bounded by the lane's own
# constraints. At this level the word clocks reach only the lanes and the rx_data ports.
