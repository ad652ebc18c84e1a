# Hold slack and the clock at every domino CLK pin after clock-tree synthesis, at the flow's Liberty
# corner. ORFS's `run` target sources this with its environment; CTS_REPORT names the output and
# CTS_CELLS the domino cells.
source $::env(SCRIPTS_DIR)/load.tcl
load_design 4_cts.odb 4_cts.sdc
estimate_parasitics -placement

set report [open $::env(CTS_REPORT) w]

# Worst hold path over every path group
set worst ""
foreach path [find_timing_paths -path_delay min -group_path_count 1] {
  set slack [get_property $path slack]
  if { $worst == "" || $slack < $worst } {
    set worst $slack
    set endpoint [get_full_name [get_property $path endpoint]]
  }
}
if { $worst == "" } {
  error "cts_report: no hold path"
}
puts $report [format "hold_slack_ns %.4f endpoint %s" $worst $endpoint]

# Domino CLK pins
foreach cell [get_cells *] {
  set master [get_property $cell ref_name]
  if { [lsearch -exact $::env(CTS_CELLS) $master] < 0 } {
    continue
  }
  set name [get_full_name $cell]
  set clock [get_pins $name/CLK]
  set output [get_pins $name/Z]
  # The capture flip-flop's clock, from the hold path through Z
  set capture [get_property [find_timing_paths -path_delay min -through $output] endpoint_clock_pin]

  set clocks [lmap found [get_property $clock clocks] { get_full_name $found }]
  if { $clocks == {} } {
    set clocks none
  }
  puts $report [format "clk_pin %s cell %s rise_arrival_ns %.4f fall_arrival_ns %.4f slew_ns %.4f z_hold_slack_ns %.4f capture_clock_ns %.4f register_clock %d clock %s" \
    $name/CLK $master \
    [get_property $clock arrival_max_rise] [get_property $clock arrival_max_fall] \
    [get_property $clock slew_max] [get_property $output slack_min] [get_property $capture arrival_max_rise] \
    [get_property $clock is_register_clock] [join $clocks ,]]
}

puts $report "end"
close $report
