# Sixteen lanes in two rows of eight, across a middle channel that holds the register block. Each
# origin sits on a grid of 0.576 um, a common multiple of the track pitches of M3 to M7, so that the
# lane's pins on M5 lie on the slice's tracks. The upper row is mirrored about x, which turns its
# register pins towards the channel, and the right half of each row about y, which turns its chain
# outputs towards the middle of the row.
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

# A mirrored axis takes the lane's pins off the slice's tracks unless the origin moves by
# (2 offset - size) modulo the pitch, since the lane's tracks start from its own corner.
proc track_shift {grid axis size micron} {
  set tracks [expr {$axis eq "x" ? [$grid getGridX] : [$grid getGridY]}]
  set offset [lindex $tracks 0]
  set pitch [expr {[lindex $tracks 1] - $offset}]
  set shift [expr {(2 * $offset - $size) % $pitch}]
  return [expr {double($shift < 0 ? $shift + $pitch : $shift) / $micron}]
}
set tech [[ord::get_db] getTech]
set shift_x [track_shift [$block findTrackGrid [$tech findLayer M5]] x [$master getWidth] $micron]
set shift_y [track_shift [$block findTrackGrid [$tech findLayer M4]] y [$master getHeight] $micron]
set grid 0.576
proc on_grid {value grid} {
  return [expr {ceil($value / $grid - 1e-9) * $grid}]
}
set x0 [expr {double([$core xMin]) / $micron + $gap}]
set y_low [expr {double([$core yMin]) / $micron + $gap}]
set y_high [expr {double([$core yMax]) / $micron - $gap - $height}]

foreach inst $lanes {
  # the name reads lanes\[k\].lane_logic
  if {![regexp {^lanes\\?\[(\d+)\\?\]} [$inst getName] -> k]} {
    error "no lane index in [$inst getName]"
  }
  set column [expr {$k % 8}]
  set upper [expr {$k >= 8}]
  set right [expr {$column >= 4}]
  set x [on_grid [expr {$x0 + $column * ($width + $gap + $grid)}] $grid]
  set y [on_grid [expr {$upper ? $y_high - $grid : $y_low}] $grid]
  if {$right} {
    set x [expr {$x + $shift_x}]
  }
  if {$upper} {
    set y [expr {$y + $shift_y}]
  }
  set orientation [lindex {R0 MY MX R180} [expr {2 * $upper + $right}]]
  place_macro -macro_name [$inst getName] -location [list $x $y] -orientation $orientation
}
