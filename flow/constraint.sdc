# ------------------------------------------------------------------------------------------
# constraint.sdc  timing constraints of cal_ctrl
# ------------------------------------------------------------------------------------------
current_design cal_ctrl

# 20 MHz converter clock
set clk_period 50.0
create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the converter's clock source against setup; skew beyond the tree against hold
set_clock_uncertainty -setup 0.5 [get_clocks clk]
set_clock_uncertainty -hold 0.1 [get_clocks clk]
set_clock_transition 1.0 [get_clocks clk]

# Clock and inputs: driven by kit cells on VIN
set_driving_cell -lib_cell sg13g2_buf_1 -pin X [get_ports {clk en por_n loss}]
set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports dec]

# en, por_n and loss: asynchronous. Each clears the synchroniser at once, and the
# synchroniser's two flops release the sequencer on the clock; no timing from the pins.
set_false_path -from [get_ports {en por_n loss}]

# dec: COMP through the decision chain, asynchronous, but read only on the last of 8 clocks
# after the trim last changed, so it has settled a whole clock before that edge. Budget half
# a period for the inverter and the wire; min 0, as if it moved at the clock edge.
set_input_delay -max [expr {0.5 * $clk_period}] -clock clk [get_ports dec]
set_input_delay -min 0.0 -clock clk [get_ports dec]

# Outputs: static levels into the analog blocks, each through a kit buffer (sg13g2_buf_1);
# half a period for the buffer, the level shifters and the wire; min 0 for hold.
set_output_delay -max [expr {0.5 * $clk_period}] -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
# buffer input and about 100 um of wire
set_load 0.02 [all_outputs]

# 5% on-chip variation, the flow's repair and sign-off alike
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Slope limit well inside the Liberty tables
set_max_transition 2.0 [current_design]

# The tree exists after CTS: propagated latency from then on
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
  set_propagated_clock [all_clocks]
}
