# Controller clock tree as synthesised

# Skip every clock net in CTS
# The netlist's clock buffer drives all 36 flip-flop clock pins of one small block within
# 0.1 ns of each other at the slow corner, so a tree would remove little skew, while each buffer
# level that CTS adds delays every phase output after the CLK4 edge, and read access counts
# from that edge.
set skipped {}
foreach net [sta::find_all_clk_nets] {
  cts::set_skip_clock_nets $net
  lappend skipped $net
  puts "clock_tree: [$net getName] skipped"
}
if { [llength $skipped] == 0 } {
  error "clock_tree: no clock nets found"
}
