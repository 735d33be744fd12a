# usage: LAVF_LIBERTY=lib/tt.lib LAVF_OUT=mapped LAVF_ROUTE=liberty yosys -c tests/cases/map/map.tcl
# maps cmp4.v, beside this script, to the cells of LAVF_LIBERTY alone and writes mapped.v and
# stat.json into the folder LAVF_OUT. LAVF_ROUTE is liberty for abc -liberty, or gates for
# abc -g NOR followed by the techmap file LAVF_TECHMAP.

foreach name {LAVF_LIBERTY LAVF_OUT LAVF_ROUTE} {
  if {![info exists ::env($name)]} {
    error "$name is not set"
  }
}
set liberty $::env(LAVF_LIBERTY)
set out $::env(LAVF_OUT)
set route $::env(LAVF_ROUTE)
file mkdir $out

yosys read_liberty -lib $liberty
yosys read_verilog [file join [file dirname [info script]] cmp4.v]
yosys synth -top cmp4 -flatten

if {$route eq "liberty"} {
  # ABC's default script for a Liberty library maps with &nf, which crashed on a library without
  # a buffer cell, so the classic mapper is used. ABC refuses a library of fewer than three cell
  # functions.
  yosys abc -liberty $liberty -script {+strash;dch,-f;map;topo}
} elseif {$route eq "gates"} {
  if {![info exists ::env(LAVF_TECHMAP)]} {
    error "LAVF_TECHMAP is not set"
  }
  # $_NOR_ and $_NOT_, then the library's own nor and inverter in their place
  yosys abc -g NOR
  yosys techmap -map $::env(LAVF_TECHMAP)
} else {
  error "LAVF_ROUTE is $route, not liberty or gates"
}
yosys opt_clean

# no internal cell may remain
yosys select -assert-none {t:$*}
yosys check -assert

yosys tee -q -o [file join $out stat.json] stat -json
yosys write_verilog -noattr -noexpr [file join $out mapped.v]
