# sta -no_init -no_splash -exit tests/cases/cascade/cascade.tcl
# Reads the project's lib/domino_typ_1p20V_25C.lib, or the Liberty that DOMINO_LIB names. Each
# report sits between "cascade: begin NAME" and "cascade: end NAME" for tests/test_cascade.py.

set case [file dirname [file normalize [info script]]]
set project [file dirname [file dirname [file dirname $case]]]

proc fail {message} {
  puts "cascade: error $message"
  exit 1
}

proc section {name body} {
  puts "cascade: begin $name"
  uplevel 1 $body
  puts "cascade: end $name"
}

proc clock_names {pin} {
  set names {}
  foreach clock [get_property [get_pins $pin] clocks] {
    lappend names [get_property $clock name]
  }
  return [lsort $names]
}

if {![info exists env(PDK_ROOT)] || $env(PDK_ROOT) eq ""} {
  fail "\$PDK_ROOT is not set; point it at the folder that holds ihp-sg13g2"
}
set kit_lib $env(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/sg13g2_stdcell_typ_1p20V_25C.lib
if {[info exists env(DOMINO_LIB)]} {
  set domino_lib [file normalize $env(DOMINO_LIB)]
} else {
  set domino_lib $project/lib/domino_typ_1p20V_25C.lib
}
foreach path [list $kit_lib $domino_lib] {
  if {![file readable $path]} {
    fail "$path does not exist"
  }
}

section read {
  foreach path [list $kit_lib $domino_lib] {
    puts "liberty $path"
    read_liberty $path
  }
  read_verilog $case/cascade.v
  link_design cascade
  read_sdc $case/cascade.sdc
}

section setup {
  check_setup -verbose
}

section clocks {
  foreach pin {launch/CLK first/CLK first/A first/Z second/CLK second/A second/Z capture/CLK} {
    set register [get_property [get_pins $pin] is_register_clock]
    puts "pin $pin register_clock $register clocks [clock_names $pin]"
  }
}

set style {-format full_clock_expanded -fields {slew cap input_pins} -digits 3}
set every {-group_path_count 100 -endpoint_path_count 100}

section input_arcs {
  report_checks -path_delay max -from [get_pins launch/CLK] \
    -through [get_pins first/A] -through [get_pins first/Z] \
    -through [get_pins second/A] -through [get_pins second/Z] \
    -to [get_pins capture/D] {*}$style
}

section second_input_setup {
  report_checks -path_delay max -to [get_pins second/A] {*}$every {*}$style
}

section second_input_rise_setup {
  report_checks -path_delay max -rise_to [get_pins second/A] {*}$every {*}$style
}

section second_input_hold {
  report_checks -path_delay min -to [get_pins second/A] {*}$every {*}$style
}

section first_evaluate {
  report_checks -path_delay max -from [get_pins first/CLK] -rise_through [get_pins first/Z] \
    -through [get_pins second/A] {*}$every {*}$style
}

section check_types {
  report_check_types -verbose
}

section worst_setup {
  report_worst_slack -max -digits 3
  report_tns -max -digits 3
}

puts "cascade: done"
