# maysram16 controller constraints

current_design ctrl

# Clocks
# CLK4 runs at four times the access rate. An access starts at the CLK4 rising edge that enters
# P0, and HOST is the host's clock at the access rate with its rising edge there.
set period 5.0
set access_period [expr {4 * $period}]
create_clock -name CLK4 -period $period [get_ports CLK4]
create_clock -name HOST -period $access_period

# Clock tree
# The netlist's clock buffer is the whole tree and CTS builds nothing (clock_tree.tcl), so CLK4
# is propagated through it from the first stage on, and no stage repairs against an ideal edge.
set_propagated_clock [get_clocks CLK4]

# Derates
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Input edges
set_input_transition 0.15 [all_inputs]

# Address, write enable and data
# Host registers on HOST launch A, WE and D at the edge that starts P0 of one access, for the
# next access. input_setup and input_hold are the datasheet's setup and hold to the cycle's
# rising edge at the CLK4 pin: HOST keeps its ideal edge there, and the capturing edge reaches
# the flip-flops through the clock buffer.
set input_setup 3.4
set input_hold 0.1
set data_inputs [get_ports {WE A[*] D[*]}]
set_input_delay -clock HOST -max [expr {$access_period - $input_setup}] $data_inputs
set_input_delay -clock HOST -min $input_hold $data_inputs

# Capture in mid P3
# The input flip-flops sample at the CLK4 falling edge in the middle of P3 (17.5 ns after the
# launch), the fourth falling edge after it, and the data launched at the next access's edge
# must not reach the capture in mid P3 one access earlier (2.5 ns before the launch).
set_multicycle_path -setup -end 4 -from $data_inputs
set_multicycle_path -hold -end 3 -from $data_inputs

# Reset release
# The host may release RST_N at any time, and only the synchroniser sees it. Its release into
# the first stage is timed as if a host register on CLK4 launched it, 0.1 to 1.0 ns after a
# rising edge.
set_input_delay -clock CLK4 -max 1.0 [get_ports RST_N]
set_input_delay -clock CLK4 -min $input_hold [get_ports RST_N]

# The second stage's D stays low until the falling edge after the release, so whenever RST_N
# releases the clear of run_reg, run_reg keeps its low state at the next rising edge.
set_false_path -from [get_ports RST_N] -to [get_pins run_reg/RESET_B]

# Decoder loads
# The line driver inputs hold about 10 fF of gate on PRE_B and 2 to 4 fF on the other lines.
# Each load adds the wire to the decoder and is rounded up.
set phase_outputs [get_ports {PRE_B WLEN RDEN RISO_B WEN}]
set captured_outputs [get_ports {PA[*] PB[*] D_L[*]}]
set_load 0.020 $phase_outputs
set_load 0.010 $captured_outputs

# Phase line budget
# A phase line launched at one edge must be through its line driver and the rows (0.7 ns at
# the slow corner) well before the next edge, so it settles 1.5 ns ahead of it.
set_output_delay -clock CLK4 -max 1.5 $phase_outputs

# Predecode and data budget
# PA, PB and D_L are launched at the falling edge in mid P3 and must settle by the cycle's
# rising edge. The rows see WLEN a clock buffer, a flip-flop and a six-stage line driver after
# that edge, and WEN opens the write gates later still, so that delay is kept as margin.
set_output_delay -clock CLK4 -max 0.0 $captured_outputs

# Hold at every output
# No output may change before the edge that launches it.
set_output_delay -clock CLK4 -min 0.0 [all_outputs]
