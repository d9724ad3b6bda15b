current_design sequencer

# clock
set period 50.0
create_clock -name clk -period $period [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# drive and load
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# pd and ref_ok arrive from the analog side with no phase to clk, and the
# gate latch and the synchroniser take them in. Their modest budget only keeps
# the gate enable and the clear recovery and removal timed.
set_input_delay -clock clk -max 5.0 [get_ports {pd ref_ok}]
set_input_delay -clock clk -min 0.0 [get_ports {pd ref_ok}]

# outputs
set_output_delay -clock clk -max [expr {0.2 * $period}] [get_ports {en_path rst ready}]
set_output_delay -clock clk -min 0.0 [get_ports {en_path rst ready}]
