# usage: LAVF_LIBERTY=lib/tt.lib LAVF_NETLIST=tests/cases/chain/inv_nor.v LAVF_SLEW=0.1 LAVF_LOAD=0.05 sta -no_init -no_splash -exit tcl/timed_path.tcl
# LAVF_SLEW is the input transition in ns, LAVF_LOAD the load on out in pF, and LAVF_REPORT, if set,
# names a file that takes the path reports instead of standard output.

foreach name {LAVF_LIBERTY LAVF_NETLIST LAVF_SLEW LAVF_LOAD} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}

read_liberty $::env(LAVF_LIBERTY)
read_verilog $::env(LAVF_NETLIST)
link_design chain

# command units are set after the library is read, because read_liberty resets them
set_cmd_units -time ns -capacitance pF
set_input_transition $::env(LAVF_SLEW) [get_ports in]
set_load $::env(LAVF_LOAD) [get_ports out]

# path reports
if {[info exists ::env(LAVF_REPORT)]} {
  set report $::env(LAVF_REPORT)
  report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] \
    -fields {slew cap input_pins} -digits 5 > $report
  report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] \
    -fields {slew cap input_pins} -digits 5 >> $report
} else {
  report_checks -unconstrained -rise_from [get_ports in] -to [get_ports out] \
    -fields {slew cap input_pins} -digits 5
  report_checks -unconstrained -fall_from [get_ports in] -to [get_ports out] \
    -fields {slew cap input_pins} -digits 5
}

# in to out delay for one input edge
proc path_delay {edge} {
  set ends [find_timing_paths -unconstrained -${edge}_from [get_ports in] -to [get_ports out]]
  if {[llength $ends] != 1} {
    error "expected one $edge path from in to out, found [llength $ends]"
  }
  set points [get_property [lindex $ends 0] points]
  set first [get_full_name [get_property [lindex $points 0] pin]]
  set last [get_full_name [get_property [lindex $points end] pin]]
  if {$first != "in" || $last != "out"} {
    error "the $edge path runs from $first to $last, not from in to out"
  }
  set start [get_property [lindex $points 0] arrival]
  set end [get_property [lindex $points end] arrival]
  return [format %.6f [expr {$end - $start}]]
}

puts "lavf path rise=[path_delay rise] fall=[path_delay fall]"
