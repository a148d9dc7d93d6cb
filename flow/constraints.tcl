# Constraint coverage of the synthesised slice, on the slow libraries, before placement.
# Environment: RESULTS, SDC, LIBS.

foreach lib $::env(LIBS) {
  read_liberty $lib
}
read_db $::env(RESULTS)/1_synth.odb
read_sdc $::env(SDC)
check_setup -verbose -no_clock -unconstrained_endpoints -multiple_clock -loops -generated_clocks
puts "constraints checked"
