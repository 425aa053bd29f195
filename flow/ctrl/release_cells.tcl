# Kit cells released for the power grid

# Clear the dont_touch marks
# global_connect skips dont_touch instances and would leave the supply pins of the clock buffer
# unconnected, so the marks are cleared for the grid and set again after it.
set released 0
foreach inst [[ord::get_db_block] getInsts] {
  if { [$inst isDoNotTouch] } {
    $inst setDoNotTouch 0
    incr released
  }
}
puts "release_cells: $released cells released"
