# flow/slack.tcl: worst setup and hold slack of the routed block at each of the flow's corners.
# Run by flow/run.sh through the flow's own `make run RUN_SCRIPT=...` (so that the flow's variables,
# corners and Liberty are those of flow/config.mk), after `make finish`. It times the final
# database (6_final.odb) with the flow's extracted parasitics (6_final.spef, OpenRCX), clocks
# propagated, against the project's SDC (flow/constraint.sdc), and writes
# REPORTS_DIR/naksar_slack.rpt: one `name = value` line a figure (ns), and the count of drivers with
# loads that the SPEF left unannotated. A file without every line is a failed run (flow/run.sh).
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(NAKSAR_ROOT)/flow/constraint.sdc
source $::env(PLATFORM_DIR)/setRC.tcl
set_propagated_clock [all_clocks]
read_spef $::env(RESULTS_DIR)/6_final.spef

set lines {}
foreach corner $::env(CORNERS) {
  foreach {kind side} {setup max hold min} {
    report_checks -scenes $corner -path_delay $side -format full_clock -digits 3
    set slack [sta::time_sta_ui [sta::worst_slack_scene [sta::find_scene $corner] $side]]
    lappend lines [format "%s_slack_%s_ns = %.3f" $kind $corner $slack]
  }
}
# Drivers that the SPEF left without their wires (report_parasitic_annotation lists them, wholly
# or partly unannotated); only those that drive a load count: a half adder's unused SUM, the clock
# tree's dummy loads and an unused tie output have no net to annotate.
sta::redirect_string_begin
report_parasitic_annotation -report_unannotated
set text [sta::redirect_string_end]
puts $text
set unannotated 0
foreach line [split $text \n] {
  if {![regexp {^ (\S+)$} $line -> name]} continue
  set pin [sta::find_pin $name]
  if {$pin eq "NULL" || $pin eq ""} { error "slack.tcl: report_parasitic_annotation lists $name, which is no pin" }
  set net [$pin net]
  if {$net eq "NULL" || $net eq ""} continue
  set pins 0
  set it [$net pin_iterator]
  while {[$it has_next]} { $it next; incr pins }
  $it finish
  if {$pins > 1} {
    puts "unannotated, with $pins pins on its net: $name"
    incr unannotated
  }
}
lappend lines "unannotated_loaded_drivers = $unannotated"
set out [open $::env(REPORTS_DIR)/naksar_slack.rpt.tmp w]
puts $out [join $lines "\n"]
close $out
file rename -force $::env(REPORTS_DIR)/naksar_slack.rpt.tmp $::env(REPORTS_DIR)/naksar_slack.rpt
