# Sixteen lanes in two rows of eight, facing across a middle channel that holds the register block.
set block [ord::get_db_block]
set micron [$block getDbUnitsPerMicron]
set core [$block getCoreArea]
set lanes [lmap inst [$block getInsts] {
  if {[[$inst getMaster] getType] ne "BLOCK"} continue
  set inst
}]
if {[llength $lanes] != 16} {
  error "expected 16 lane macros, found [llength $lanes]"
}
set master [[lindex $lanes 0] getMaster]
set width [expr {double([$master getWidth]) / $micron}]
set height [expr {double([$master getHeight]) / $micron}]
set gap $::env(CAYLO_LANE_GAP)
set x0 [expr {double([$core xMin]) / $micron + $gap}]
set y_low [expr {double([$core yMin]) / $micron + $gap}]
set y_high [expr {double([$core yMax]) / $micron - $gap - $height}]

foreach inst $lanes {
  # the name reads lanes\[k\].lane_logic
  if {![regexp {^lanes\\?\[(\d+)\\?\]} [$inst getName] -> k]} {
    error "no lane index in [$inst getName]"
  }
  set column [expr {$k % 8}]
  set x [expr {$x0 + $column * ($width + $gap)}]
  if {$k < 8} {
    place_macro -macro_name [$inst getName] -location [list $x $y_low] -orientation R0
  } else {
    place_macro -macro_name [$inst getName] -location [list $x $y_high] -orientation MX
  }
}
