# Power grid of the slice: rails on M1 and M2 for the register block's cells, a ring and straps on
# M5 and M6, and the lanes' M5 straps, which are the macro's power pins, joined to the M6 straps
# where they cross. The slice-level logic is a few thousand cells, so its straps are sparse: every
# M2-to-M5 connection is a via stack through the M3 and M4 tracks that carry the wires between the
# lanes and the register block.

# GLOBAL CONNECTIONS
add_global_connection -net {VDD} -inst_pattern {.*} -pin_pattern {^VDD$} -power
add_global_connection -net {VSS} -inst_pattern {.*} -pin_pattern {^VSS$} -ground
global_connect

# STANDARD CELL GRID
set_voltage_domain -name {CORE} -power {VDD} -ground {VSS}
define_pdn_grid -name {top} -voltage_domains {CORE} -pins {M6}
add_pdn_stripe -grid {top} -layer {M1} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_stripe -grid {top} -layer {M2} -width {0.018} -pitch {0.54} -offset {0} -followpins
add_pdn_ring -grid {top} -layers {M5 M6} -widths {0.504 0.544} -spacings {0.096} -core_offset {0.504}
# one M5 strap pair every 10.8 um, five times the stock pitch, for the via stacks' sake
add_pdn_stripe -grid {top} -layer {M5} -width {0.12} -spacing {0.072} -pitch {10.8} -offset {1.50} \
  -extend_to_core_ring
# one M6 strap pair every 8.64 um crosses each lane's M5 straps six times
add_pdn_stripe -grid {top} -layer {M6} -width {0.288} -spacing {0.096} -pitch {8.64} -offset {1.504} \
  -extend_to_core_ring
add_pdn_connect -grid {top} -layers {M1 M2}
add_pdn_connect -grid {top} -layers {M2 M5}
add_pdn_connect -grid {top} -layers {M5 M6}

# LANE MACROS
# the halo keeps the slice's grid off the lane's pins
set halo_x $::env(MACRO_ROWS_HALO_X)
set halo_y $::env(MACRO_ROWS_HALO_Y)
define_pdn_grid -macro -cells {caylo_lane} -halo "$halo_x $halo_y $halo_x $halo_y" -voltage_domains {CORE} \
  -name {lanes}
add_pdn_connect -grid {lanes} -layers {M5 M6}
