# Kept kit cells of the controller

# Mark the clock buffer dont_touch
# The resizer would otherwise remove or resize it, and the clock tree is this one buffer.
set kept {sky130_fd_sc_hd__clkbuf_4 1}
dict for {master expected} $kept {
  set found 0
  foreach inst [[ord::get_db_block] getInsts] {
    if { [[$inst getMaster] getName] == $master } {
      $inst setDoNotTouch 1
      incr found
    }
  }
  if { $found != $expected } {
    error "keep_cells: found $found $master, expected $expected"
  }
  puts "keep_cells: $found $master kept"
}
