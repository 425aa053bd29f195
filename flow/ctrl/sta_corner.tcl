# Routed controller timing at one corner

foreach name {CTRL_LIB CTRL_ODB CTRL_SDC CTRL_RCX_RULES CTRL_SPEF} {
  if { ![info exists ::env($name)] || $::env($name) == "" } {
    error "sta_corner: $name is not set"
  }
}

# Load the routed design
read_liberty $::env(CTRL_LIB)
read_db $::env(CTRL_ODB)
read_sdc $::env(CTRL_SDC)

# Extract with the corner's RC rules
# The SPEF is read after the SDC, because a port load set later is timed wrongly until the
# SPEF is read again.
define_process_corner -ext_model_index 0 X
extract_parasitics -ext_model_file $::env(CTRL_RCX_RULES)
write_spef $::env(CTRL_SPEF)
read_spef $::env(CTRL_SPEF)

# Propagate every clock with a source; the host's virtual clock keeps its ideal edge
foreach clock [all_clocks] {
  if { ![get_property $clock is_virtual] } {
    set_propagated_clock $clock
  }
}

# Check the constraints
puts "sta_corner: check_setup begin"
check_setup -verbose
puts "sta_corner: check_setup end"

# Report the worst paths
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3

# Report the worst input paths with their clock edges
# Setup lands on the CLK4 falling edge in mid P3, 17.5 ns after the host's edge, and hold on the
# one in mid P3 of the access before.
set data_inputs [get_ports {WE A[*] D[*]}]
report_checks -path_delay max -from $data_inputs -format full_clock_expanded -digits 3
report_checks -path_delay min -from $data_inputs -format full_clock_expanded -digits 3

report_check_types -max_slew -max_capacitance -max_fanout -violators
report_clock_skew -digits 3

# Count supply pins left off the grid
# LVS is not run, so this is the only check that every cell is powered.
set unpowered 0
foreach inst [[ord::get_db_block] getInsts] {
  foreach iterm [$inst getITerms] {
    set type [[$iterm getMTerm] getSigType]
    if { ($type == "POWER" || $type == "GROUND") && [$iterm getNet] == "NULL" } {
      puts "unconnected supply pin [$inst getName]/[[$iterm getMTerm] getName]"
      incr unpowered
    }
  }
}

# Print the figures
puts "sta_corner: setup_ns = [sta::time_sta_ui [sta::worst_slack_cmd max]]"
puts "sta_corner: hold_ns = [sta::time_sta_ui [sta::worst_slack_cmd min]]"
puts "sta_corner: slew = [sta::max_slew_violation_count]"
puts "sta_corner: cap = [sta::max_capacitance_violation_count]"
puts "sta_corner: fanout = [sta::max_fanout_violation_count]"
puts "sta_corner: unpowered = $unpowered"

# Print the worst paths
# One line for the worst setup and hold path of the design, then of each data input bus.
proc worst_path { kind group from } {
  set delay [expr { $kind == "setup" ? "max" : "min" }]
  if { $from == "" } {
    set ends [find_timing_paths -path_delay $delay -group_path_count 1 -sort_by_slack]
  } else {
    set ends [find_timing_paths -from $from -path_delay $delay -group_path_count 1 \
                -sort_by_slack]
  }
  if { [llength $ends] == 0 } {
    error "sta_corner: no $kind path from $group"
  }
  set worst [lindex $ends 0]
  foreach path_end $ends {
    if { [get_property $path_end slack] < [get_property $worst slack] } {
      set worst $path_end
    }
  }
  set start [get_full_name [get_property $worst startpoint]]
  set end [get_full_name [get_property $worst endpoint]]
  puts [format "sta_corner: worst %s %s from %s to %s slack %.4f" $kind $group $start $end \
          [get_property $worst slack]]
}
foreach kind {setup hold} {
  worst_path $kind all ""
  foreach {group ports} {WE WE A A[*] D D[*]} {
    worst_path $kind $group [get_ports $ports]
  }
}
