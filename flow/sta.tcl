# flow/sta.tcl: OpenSTA (in OpenROAD) on the routed funl_trim at one corner: the flow's 6_final.odb with its
# extracted 6_final.spef, the committed SDC read afresh, clocks propagated. One corner a session, so that no
# corner's latency is mixed with another's. flow/run.sh sets FLOW_CORNER, FLOW_LIB, FLOW_ODB, FLOW_SPEF and
# FLOW_SDC. Its last lines, "flow_sta corner=C setup_slack_ns=S hold_slack_ns=H endpoints=N check_issues=I",
# are read by flow/figures.py.
foreach v {FLOW_CORNER FLOW_LIB FLOW_ODB FLOW_SPEF FLOW_SDC} {
  if {![info exists ::env($v)] || $::env($v) eq ""} { puts "flow_sta error: $v is not set"; exit 1 }
}
read_liberty $::env(FLOW_LIB)
read_db $::env(FLOW_ODB)
read_spef $::env(FLOW_SPEF)
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]

puts "---- check_setup ($::env(FLOW_CORNER))"
check_setup -verbose
puts "---- setup ($::env(FLOW_CORNER))"
report_checks -path_delay max -group_path_count 3 -fields {slew cap} -digits 3
puts "---- hold ($::env(FLOW_CORNER))"
report_checks -path_delay min -group_path_count 3 -fields {slew cap} -digits 3

# check_setup's findings (unconstrained endpoints, ports with no delay, clocks, loops) are counted, so that a
# lost constraint can't pass as slack.
set issues 0
foreach finding [sta::check_timing_cmd 1 1 1 1 1 1 1] {
  incr issues [expr {max(1, [llength $finding] - 1)}]
}
set setup [sta::worst_slack -max]
set hold [sta::worst_slack -min]
puts [format "flow_sta corner=%s setup_slack_ns=%.4f hold_slack_ns=%.4f endpoints=%d check_issues=%d" \
  $::env(FLOW_CORNER) $setup $hold [sta::endpoint_count] $issues]
