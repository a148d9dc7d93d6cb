# Power grid of the lane macro: rails on M1 and M2 and straps on M5, which are the macro's pins, so
# that the slice's M6 straps cross the lane and drop onto them.

# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

# GRID
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {lane} -voltage_domains {CORE} -pins {M5}
add_pdn_stripe -grid {lane} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {lane} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {lane} -layer {M5} -width {0.12} -spacing {0.072} -pitch {10.8} -offset {0.300}
add_pdn_connect -grid {lane} -layers {M1 M2}
add_pdn_connect -grid {lane} -layers {M2 M5}
