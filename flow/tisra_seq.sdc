# tisra_seq: 250 kHz test clock, the tester's and the modulator's port budgets, 5 % derate
set clk_period 4000.0

create_clock -name clk -period $clk_period [get_ports clk]
# jitter of the tester clock; hold sees only the tree's own
set_clock_uncertainty -setup 1.0 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# y from ls_dn, 1 us max after clk rising. y follows clk rising by the comparator strobe's delay
# (the datasheet's section Sequencer has it from the count windows' records); 5 ns min lies below
# the earliest with room for the fast, cold, 3.6 V crossing, which CI does not run
set_input_delay -clock clk -min 5.0 [get_ports y]
set_input_delay -clock clk -max 1000.0 [get_ports y]

# tester inputs are slow: 20 ns to 1 us after clk rising
set tester_inputs [get_ports {rst_n start first[*]}]
set_input_delay -clock clk -min 20.0 $tester_inputs
set_input_delay -clock clk -max 1000.0 $tester_inputs

# clkgen takes mod_rst at clk falling; 100 ns for ls_up and its latch setup
set modulator_outputs [get_ports {mod_rst tm[*]}]
set_output_delay -clock clk -clock_fall -max 100.0 $modulator_outputs
set_output_delay -clock clk -clock_fall -min 0.0 $modulator_outputs

# tester samples its results 1 us before the next rising edge
set tester_outputs [get_ports {count[*] win[*] valid done}]
set_output_delay -clock clk -max 1000.0 $tester_outputs
set_output_delay -clock clk -min 0.0 $tester_outputs

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

# 5 % on cell and net delays, early and late, at both corners
set_timing_derate -early 0.95 -cell_delay
set_timing_derate -late 1.05 -cell_delay
set_timing_derate -early 0.95 -net_delay
set_timing_derate -late 1.05 -net_delay
