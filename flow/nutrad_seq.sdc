current_design nutrad_seq

# CLOCK
create_clock -name clk -period 1000 [get_ports CLK]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [get_clocks clk]
}

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# INPUTS
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports {CLK PD}]

# PD clears every flop asynchronously, and its release reaches the state only through sync1 and EN.
set_false_path -from [get_ports PD]

# OUTPUTS
# EN and CLAMP drive switch gates across the analog top (the largest is CLAMP's 0.5 x 10 um
# soft clamp, about 50 fF), and READY leaves the macro, so 100 fF covers gates and wires.
set_load 0.1 [all_outputs]

# Nothing in the analog top samples these outputs. The 900 ns output delay gives each one 100 ns
# from its CLK edge, a tenth of the period and well inside the one-period windows of the wake-up.
set_output_delay -clock clk -max 900 [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
