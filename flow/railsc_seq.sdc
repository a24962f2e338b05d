# Sequencer constraints

set period 20.0

# Clock from the clock generator
create_clock -name clk -period $period [get_ports clk]

# Gated clock at the clock gate's output. It is combinational so that its
# latency follows clk through the gate and never through pgood's register.
create_generated_clock -name gclk -source [get_ports clk] -combinational [get_pins clock_gate/X]

# Propagated clocks once the tree is built
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# Drivers and loads, kit buffers on both sides
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# The comparator's check decision can take most of the clk-high phase. Its
# row check_clock_to_above in signoff/railsc_comparator.toml holds the
# extracted comparator's clock-to-above time under 9.5 ns at every corner,
# so above is given that 9.5 ns.
set_input_delay -max 9.5 -clock clk [get_ports above]
set_input_delay -min 0.0 -clock clk [get_ports above]
set_output_delay 4.0 -clock clk [all_outputs]

# en is asynchronous to clk and is synchronised inside. Its release is safe
# because the registers after sync wait for run. Its paths to the clock gate
# and the reset pins are bounded to half a period without clock latency, and
# their hold checks are cut.
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay [expr {$period / 2}] -ignore_clock_latency -from [get_ports en]
set_false_path -hold -from [get_ports en]

# On-chip variation
set_timing_derate -early 0.95
set_timing_derate -late 1.05
