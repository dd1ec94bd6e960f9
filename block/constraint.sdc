# Block constraints: the specification, section 8. Values are written out
# literally; tests/test_constraints.py compares them with that section's table.
current_design yo_block

create_clock -name clk -period 5.0 [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

set_input_delay 1.0 -clock clk [all_inputs -no_clocks]
set_output_delay 1.0 -clock clk [all_outputs]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_max_transition 1.0 [current_design]
set_max_capacitance 0.2 [current_design]
set_max_fanout 8 [current_design]
