# ----------------------------------------------------------------------------
# post_cts.tcl   Timing repair with the clock tree built
# ----------------------------------------------------------------------------
# SDC_FILE is unset at this step, so the path comes as SEQUENCER_SDC.
set ::clock_tree_built 1
read_sdc $::env(SEQUENCER_SDC)

repair_timing_helper
detailed_placement
check_placement -verbose
