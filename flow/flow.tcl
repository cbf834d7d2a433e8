# sculpt_logic: the logic through the kit's stock OpenROAD flow, then its sign-off timing.
#
#   tclsh flow/flow.tcl OUT        (make flow: OUT = build/flow)
#
# 1. ORFS ($FLOW_HOME, platform ihp-sg13g2) with flow/config.mk, WORK_HOME = OUT: synthesis
#    (Yosys read_slang, flattened), floorplan, placement, clock tree, repair at the slow and
#    fast corners, routing, fill, OpenRCX extraction: OUT/results/.../6_final.{odb,gds,spef}.
# 2. Sign-off timing on the routed layout with its extracted parasitics, one Liberty corner
#    loaded at a time, the SDC read with the tree built (clocks propagated): setup at slow
#    (1.08 V, 125 C), hold at fast (1.32 V, -40 C), both reported at both. Each corner's
#    figures go to OUT/sta_CORNER.txt as "name = value" lines; its paths to OUT/sta_CORNER.rpt.
#
# The same file, run by openroad with FLOW_STA_CORNER set, is step 2's session.

set here [file dirname [file normalize [info script]]]

proc sta_corner {corner out here} {
  set platform $::env(FLOW_HOME)/platforms/ihp-sg13g2
  set lib [dict get {slow sg13g2_stdcell_slow_1p08V_125C fast sg13g2_stdcell_fast_1p32V_m40C} $corner]
  set res [glob $out/results/ihp-sg13g2/sculpt_logic/base]
  read_liberty $platform/lib/$lib.lib
  read_db $res/6_final.odb
  read_spef $res/6_final.spef
  set ::clock_tree_built 1
  read_sdc $here/constraint.sdc
  set rpt [open $out/sta_$corner.rpt w]
  puts $rpt "# sign-off timing at $corner ($lib), 6_final.odb with 6_final.spef"
  close $rpt
  report_checks -path_delay max -group_path_count 5 -fields {slew cap fanout} >> $out/sta_$corner.rpt
  report_checks -path_delay min -group_path_count 5 >> $out/sta_$corner.rpt
  report_checks -path_delay max -to [get_ports {p[*]}] -format full_clock >> $out/sta_$corner.rpt
  report_checks -path_delay min -to [get_ports {p[*]}] -format full_clock >> $out/sta_$corner.rpt
  report_check_types -violators -max_slew -max_capacitance -max_fanout >> $out/sta_$corner.rpt
  # unconstrained endpoints, unclocked registers, loops, ...: each a line, none expected
  check_setup -verbose > $out/sta_${corner}_setup.rpt
  set f [open $out/sta_${corner}_setup.rpt]
  set lines [llength [lsearch -all -regexp [split [read $f] "\n"] {\S}]]
  close $f
  # the counts below are read after report_check_types (which sets up the limit checks)
  set fig [open $out/sta_$corner.txt w]
  puts $fig "corner = $corner"
  puts $fig "setup_slack_ns = [format %.4f [worst_slack -max]]"
  puts $fig "hold_slack_ns = [format %.4f [worst_slack -min]]"
  puts $fig "setup_tns_ns = [format %.4f [total_negative_slack -max]]"
  puts $fig "hold_tns_ns = [format %.4f [total_negative_slack -min]]"
  puts $fig "slew_violations = [sta::max_slew_violation_count]"
  puts $fig "cap_violations = [sta::max_capacitance_violation_count]"
  puts $fig "fanout_violations = [sta::max_fanout_violation_count]"
  puts $fig "check_setup_lines = $lines"
  close $fig
}

if {[info exists ::env(FLOW_STA_CORNER)]} {
  sta_corner $::env(FLOW_STA_CORNER) $::env(FLOW_OUT) $here
} else {
  if {$argc != 1} { error "usage: tclsh flow/flow.tcl OUT" }
  set out [file normalize [lindex $argv 0]]
  file mkdir $out
  set cores [expr {[info exists ::env(FLOW_CORES)] ? $::env(FLOW_CORES) : 1}]
  # ORFS stops at the first failing step; make's exit status is the check.
  exec make -C $::env(FLOW_HOME) DESIGN_CONFIG=$here/config.mk WORK_HOME=$out \
    NUM_CORES=$cores >@ stdout 2>@ stderr
  foreach corner {slow fast} {
    file delete $out/sta_$corner.txt
    set env(FLOW_STA_CORNER) $corner
    set env(FLOW_OUT) $out
    exec openroad -no_init -no_splash -exit -threads $cores [info script] \
      > $out/sta_$corner.log 2>@ stderr
    unset env(FLOW_STA_CORNER)
  }
}
