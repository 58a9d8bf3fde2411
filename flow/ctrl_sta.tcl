# bq_ctrl sign-off timing at one Liberty corner (flow/ctrl_flow.sh runs it once for slow, once
# for fast, so that one corner is loaded at a time): the routed database, the flow's extracted
# parasitics, the SDC with the tree built, 5 % derates early and late on cells and nets.
# One extraction (the platform's OpenRCX rules, nominal) serves both corners: no max or min
# RC deck was run, and the derate stands in for the spread of the wires.
# Env: BQ_ROOT, BQ_RESULTS (the flow's results folder), BQ_LIB (the corner's Liberty),
# BQ_CORNER (its name). Prints setup_ns, hold_ns, recovery and removal within them; exits 1 on
# anything missing.
proc bq_fail {msg} { puts "ctrl_sta: $msg"; exit 1 }
foreach v {BQ_ROOT BQ_RESULTS BQ_LIB BQ_CORNER} {
  if {![info exists ::env($v)]} { bq_fail "$v is not set" }
}
foreach f [list $::env(BQ_RESULTS)/6_final.odb $::env(BQ_RESULTS)/6_final.spef $::env(BQ_LIB)] {
  if {![file exists $f]} { bq_fail "$f is missing" }
}

read_db $::env(BQ_RESULTS)/6_final.odb
read_liberty $::env(BQ_LIB)
set ::clock_tree_built 1
read_sdc $::env(BQ_ROOT)/flow/bq_ctrl.sdc
read_spef $::env(BQ_RESULTS)/6_final.spef
# 5 % on every cell and net delay, both ways
set_timing_derate -early 0.95
set_timing_derate -late 1.05
# the asynchronous clear from the reset synchroniser is timed too (recovery with setup,
# removal with hold)
set sta_recovery_removal_checks_enabled 1

# every net that reaches a load annotated (a tie cell's open output, or the tree's dummy loads
# that drive nothing, have no net to annotate)
with_output_to_variable annotation { report_parasitic_annotation -report_unannotated }
puts $annotation
foreach line [split $annotation "\n"] {
  if {![regexp {^\s+(\S+/\S+)\s*$} $line -> pin]} continue
  set found [sta::find_pin $pin]
  if {$found eq "NULL" || $found eq ""} { bq_fail "pin $pin of the annotation report not found" }
  set net [$found net]
  if {$net eq "NULL" || $net eq ""} continue
  set loads [get_pins -quiet -of_objects $net -filter "direction == input"]
  set ports [get_ports -quiet -of_objects $net]
  if {[llength $loads] || [llength $ports]} { bq_fail "net [get_full_name $net] from $pin has no parasitics" }
}
if {![regexp {Found (\d+) unannotated drivers} $annotation]} { bq_fail "report_parasitic_annotation not read" }
# every endpoint constrained
with_output_to_variable setup_check {
  check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
}
puts $setup_check
if {[string trim $setup_check] ne ""} { bq_fail "check_setup is not clean at $::env(BQ_CORNER)" }

set corner $::env(BQ_CORNER)
report_checks -path_delay max -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_checks -path_delay min -group_path_count 3 -fields {slew cap input_pins} -digits 3
report_check_types -max_slew -max_capacitance -max_fanout -violators

set setup [sta::worst_slack_cmd max]
set hold  [sta::worst_slack_cmd min]
# in seconds from the timer: to ns
set setup_ns [expr {$setup * 1e9}]
set hold_ns  [expr {$hold * 1e9}]
if {abs($setup_ns) > 1e6 || abs($hold_ns) > 1e6} {
  bq_fail "no constrained path at $corner (setup $setup_ns ns, hold $hold_ns ns)"
}
puts [format "sta_%s_setup_ns = %.4f" $corner $setup_ns]
puts [format "sta_%s_hold_ns = %.4f" $corner $hold_ns]
