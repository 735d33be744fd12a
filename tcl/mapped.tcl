# usage: LAVF_LIBERTY=lib/tt.lib LAVF_NETLIST=mapped.v sta -no_init -no_splash -exit tcl/mapped.tcl
# times the cmp4 netlist that tests/cases/map/map.tcl wrote; LAVF_REPORT, if set, names a file that
# takes the worst path report instead of standard output.

foreach name {LAVF_LIBERTY LAVF_NETLIST} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

read_liberty $::env(LAVF_LIBERTY)
read_verilog $::env(LAVF_NETLIST)
link_design cmp4

# command units are set after the library is read, because read_liberty resets them
set_cmd_units -time ns -capacitance pF

# virtual clock on every port
create_clock -name virtual -period 10
set_input_delay 0 -clock virtual [all_inputs]
set_output_delay 0 -clock virtual [all_outputs]
set_input_transition 0.1 [all_inputs]
set_load 0.01 [all_outputs]

# setup problems and limit violations print nothing when clean
check_setup -verbose
report_check_types -max_slew -max_capacitance -max_fanout -violators

if {[info exists ::env(LAVF_REPORT)]} {
  report_checks -fields {slew cap input_pins} -digits 5 > $::env(LAVF_REPORT)
} else {
  report_checks -fields {slew cap input_pins} -digits 5
}

# worst path
set ends [find_timing_paths -path_delay max -group_path_count 1]
if {[llength $ends] != 1} {
  error "expected one worst path, found [llength $ends]"
}
set end [lindex $ends 0]
set points [get_property $end points]
set start [get_property [lindex $points 0] arrival]
set arrival [get_property [lindex $points end] arrival]
puts "lavf map worst=[format %.6f [expr {$arrival - $start}]] slack=[get_property $end slack]"
