# sculpt_logic: timing of the synthesised netlist alone, one Liberty corner, with OpenSTA.
#
#   SYNTH_ODB=.../1_synth.odb STA_CORNER=slow STA_OUT=DIR openroad -no_init -no_splash -exit flow/synth_sta.tcl
#   (or SYNTH_NETLIST=.../1_2_yosys.v in place of SYNTH_ODB; STA_SDC names another SDC)
#
# The netlist is ORFS's synthesis of flow/config.mk (its step synth alone, 1_synth.odb, read as
# the floorplan reads it, so that the SDC's register names match); the SDC is
# flow/constraint.sdc with ideal clocks (no tree) and no wire loads: a check of the logic's
# depth before a flow run, optimistic against a placed or routed layout. Writes
# STA_OUT/synth_sta_CORNER.txt ("name = value" lines) and STA_OUT/synth_sta_CORNER.rpt.

set here [file dirname [file normalize [info script]]]
foreach v {STA_CORNER STA_OUT} {
  if {![info exists ::env($v)]} { error "synth_sta.tcl: $v is not set" }
}
if {![info exists ::env(SYNTH_ODB)] && ![info exists ::env(SYNTH_NETLIST)]} {
  error "synth_sta.tcl: neither SYNTH_ODB nor SYNTH_NETLIST is set"
}
set corner $::env(STA_CORNER)
set out $::env(STA_OUT)
set lib [dict get {slow sg13g2_stdcell_slow_1p08V_125C fast sg13g2_stdcell_fast_1p32V_m40C} $corner]
read_liberty $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib/$lib.lib
if {[info exists ::env(SYNTH_ODB)]} {
  read_db $::env(SYNTH_ODB)
} else {
  # Yosys's netlist read as ORFS's step synth reads it (the same instance names)
  read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_tech.lef
  read_lef $::env(FLOW_HOME)/platforms/ihp-sg13g2/lef/sg13g2_stdcell.lef
  read_verilog $::env(SYNTH_NETLIST)
  link_design sculpt_logic
}
read_sdc [expr {[info exists ::env(STA_SDC)] ? $::env(STA_SDC) : "$here/constraint.sdc"}]

set rpt $out/synth_sta_$corner.rpt
set f [open $rpt w]
puts $f "# synthesised netlist at $corner ($lib), ideal clocks, no wire loads"
close $f
report_checks -path_delay max -group_path_count 3 >> $rpt
report_checks -path_delay min -group_path_count 3 >> $rpt
report_checks -path_delay max -to [get_ports {p[*]}] -format full_clock >> $rpt
report_checks -path_delay min -to [get_ports {p[*]}] -format full_clock >> $rpt
# worst setup slack to each register family (flop name up to its bit index) and to the
# output ports; the reset's recovery is left to the flow (its net is buffered at placement).
# A flop whose D pin has no timed path is counted, not dropped.
set fam [dict create]
set untimed {}
proc fam_add {name s} {
  upvar fam fam
  if {![dict exists $fam $name] || $s < [dict get $fam $name]} { dict set fam $name $s }
}
set nflops 0
foreach inst [get_cells -hierarchical *] {
  if {![regexp {^sg13g2_s?df} [get_property $inst ref_name]]} { continue }
  incr nflops
  set n [get_full_name $inst]
  set s [get_property [get_pins $n/D] slack_max]
  regsub {(\[\d+\])?\$.*$} $n {} name
  if {$s eq "" || $s eq "INF" || abs($s) > 1e20} { lappend untimed $n; continue }
  fam_add $name $s
}
if {$nflops == 0} { error "synth_sta.tcl: no flops found" }
foreach port [get_ports {p[*] prdata[*] pslverr}] {
  set s [get_property $port slack_max]
  if {$s eq "" || $s eq "INF" || abs($s) > 1e20} { lappend untimed [get_full_name $port]; continue }
  regsub {\[\d+\]$} [get_full_name $port] {} name
  fam_add "port $name" $s
}
set f [open $rpt a]
puts $f "\n# worst setup slack by register (ns), lowest first"
foreach {name s} [lsort -stride 2 -index 1 -real [dict get $fam]] {
  puts $f [format "%-40s %8.3f" $name $s]
}
puts $f "\n# flops and ports with no timed path: [llength $untimed]"
foreach n $untimed { puts $f $n }
close $f
set f [open $out/synth_sta_$corner.txt w]
puts $f "corner = $corner"
set data_worst 1e30
dict for {name s} $fam { if {$s < $data_worst} { set data_worst $s } }
puts $f "setup_slack_ns = [format %.4f [worst_slack -max]]"
puts $f "setup_slack_data_ns = [format %.4f $data_worst]"
puts $f "flops = $nflops"
puts $f "untimed_endpoints = [llength $untimed]"
puts $f "hold_slack_ns = [format %.4f [worst_slack -min]]"
puts $f "setup_tns_ns = [format %.4f [total_negative_slack -max]]"
close $f
