# ============================================================================
# spot_seq.sdc: sequencer constraints, 8 MHz
# ============================================================================
current_design spot_seq

# ---------------------------------------------------------------- clock
set period 125.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]
set_clock_transition 0.5 [get_clocks clk]

# Read again once the tree is built, so the clock must stay propagated.
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# ---------------------------------------------------------------- drive and load
set inputs [list [get_ports rst_n] [get_ports start] [get_ports {ts_code[*]}] [get_ports gain]]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.010 [all_outputs]
set_max_fanout 8 [current_design]

# ---------------------------------------------------------------- ports
# The array's controller runs on the same 1.2 V clock and launches on its
# rising edge. Each output drives a level shifter through a sg13g2_buf_1,
# which must see it settled well before the next edge.
set_input_delay  -clock clk -max 40.0 $inputs
set_input_delay  -clock clk -min 1.0  $inputs
set_output_delay -clock clk -max 40.0 [all_outputs]
set_output_delay -clock clk -min 0.0  [all_outputs]

# ---------------------------------------------------------------- derate
set_timing_derate -early 0.95
set_timing_derate -late  1.05
