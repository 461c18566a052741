current_design ophfsk_logic

create_clock -name clk -period 100 [get_ports CLK]

# read again after the tree, where create_clock alone would leave clk ideal
if {[info exists ::clock_tree_built] && $::clock_tree_built} {
    set_propagated_clock [all_clocks]
}

set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drivers and loads
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
# top-level wiring to the tester pads and to the trim switches (pF)
set_load 0.1 [all_outputs]

# slicer data
# DATA counts from the rising edge at the CLK pin and not from the registers'
# clock arrival, because the slicer is clocked there ahead of this tree.
set_input_delay -clock clk -max 5 [get_ports DATA]
set_input_delay -clock clk -min 0 [get_ports DATA]

# tester pins
# The tester moves TEST and RST_N with the stream idle, and the checker
# takes either edge at any phase of CLK. They are bounded to half a period
# with no hold check, and the outputs, read after the stream, likewise.
set_input_delay 0 [get_ports {TEST RST_N}]
set_output_delay 0 [all_outputs]
set_max_delay 50 -ignore_clock_latency -from [get_ports {TEST RST_N}]
set_max_delay 50 -ignore_clock_latency -to [all_outputs]
set_false_path -hold -from [get_ports {TEST RST_N}]
set_false_path -hold -to [all_outputs]

# calibration
# CAL is asynchronous to CLK. It clears the controller at once, and on the
# first edge after it rises only the synchroniser's first stage can change,
# so its paths into the registers are not timed. CAL and TRIM reach CODE
# and CAL_DONE through gates alone and fall under the outputs' bound, which
# also brings a code set on a falling edge to the all-pass before the
# slicer's next decision.
set_input_delay 0 [get_ports {CAL TRIM[*]}]
set_false_path -from [get_ports CAL] -to [all_registers]
