# Self-test sequencer at 20 MHz

set period 50.0
create_clock -name clk -period $period [get_ports clk]
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

# 5% on every cell and net, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# comp settles 5 ns (the comparator's decision delay) after strobe rises and
# is taken at the next edge, so 10 ns also covers strobe's own output delay
set_input_delay -clock clk -max 10.0 [get_ports comp]
set_input_delay -clock clk -min 0.0 [get_ports comp]

set outputs [get_ports {sample inject sel_lo sel_hi strobe pass}]
set_output_delay -clock clk -max 10.0 $outputs
set_output_delay -clock clk -min 0.0 $outputs

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [get_ports {test_en comp}]
set_load 0.02 $outputs

# test_en is asynchronous and clears the reset synchroniser directly. It
# keeps an input delay so that check_setup sees it constrained, a bound on
# its wire to the synchroniser, and no hold check.
set_input_delay -clock clk 0.0 [get_ports test_en]
set_max_delay -ignore_clock_latency 5.0 -from [get_ports test_en]
set_false_path -hold -from [get_ports test_en]
