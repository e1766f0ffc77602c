# ----------------------------------------------------------------------------
# constraint.sdc   Clock, ports and exceptions of the wake sequencer
# ----------------------------------------------------------------------------
current_design wake_sequencer

set clk_period 31.25

# ----------------------------------------------------------------------------
# Clock
# ----------------------------------------------------------------------------
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2  [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [get_clocks clk]
}

# 5% on cells and nets, both ways
set_timing_derate -early 0.95
set_timing_derate -late  1.05

# ----------------------------------------------------------------------------
# Ports
# ----------------------------------------------------------------------------
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# ready is read on clk outside the macro
set_output_delay -max [expr {0.2 * $clk_period}] -clock clk [get_ports ready]
set_output_delay -min 0.0 -clock clk [get_ports ready]

# ----------------------------------------------------------------------------
# Asynchronous inputs
# ----------------------------------------------------------------------------
# en, band and bias_ok have no clock. en and bias_ok only clear the
# registers, and the release is retimed by the two release stages, so an
# edge that lands near a clock edge moves ready by one period at most. en
# also opens the clock gate, and a clock edge cut short there falls while
# the clear is asserted. band enters the clear too, is sampled by two stages
# of its own and gates ready directly. The zero input delay only anchors the
# bound. The max delay of a tenth of the period keeps the clear, the gate
# and the band stages prompt, and hold and removal are not checked.
set_input_delay 0.0 -clock clk [get_ports {en band bias_ok}]
set_max_delay [expr {0.1 * $clk_period}] -ignore_clock_latency -from [get_ports {en band bias_ok}]
set_false_path -hold -from [get_ports {en band bias_ok}]

# A max delay to an output port also takes the output delay, so the bound
# from band to ready adds it back to leave the same tenth of a period.
set_max_delay [expr {0.3 * $clk_period}] -ignore_clock_latency -from [get_ports band] -to [get_ports ready]
