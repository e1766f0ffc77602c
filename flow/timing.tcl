# ----------------------------------------------------------------------------
# timing.tcl   Worst slack and antennas of the routed sequencer
# ----------------------------------------------------------------------------
# One library a session, so slow and fast delays never mix.
read_liberty $::env(SEQUENCER_LIB)
read_db      $::env(SEQUENCER_RESULTS)/6_final.odb

# The SDC carries the 5% derate, so the flow repairs with it too.
set ::clock_tree_built 1
read_sdc  $::env(SEQUENCER_SDC)
read_spef $::env(SEQUENCER_RESULTS)/6_final.spef

report_parasitic_annotation
check_setup -verbose

# worst slack, in ns whatever the library unit
set_cmd_units -time ns
if {$::env(SEQUENCER_CHECK) eq "setup"} {
  report_checks -path_delay max -format full_clock_expanded
  puts "worst_slack_ns = [format %.4f [sta::worst_slack -max]]"
  puts "antenna_nets = [check_antennas]"
} else {
  report_checks -path_delay min -format full_clock_expanded
  puts "worst_slack_ns = [format %.4f [sta::worst_slack -min]]"
}
