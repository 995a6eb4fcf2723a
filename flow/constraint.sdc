current_design sequencer

create_clock -name CLK -period 100 [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks CLK]
set_clock_uncertainty -hold 0.05 [get_clocks CLK]

set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.01 [all_outputs]

# inputs
set asynchronous_inputs [get_ports {EN RST_N BIAS_OK VDD_OK VOUT_LOW}]
set_input_delay -clock CLK -max 20 $asynchronous_inputs
set_input_delay -clock CLK -min 0 $asynchronous_inputs

# these inputs change at any time, and each ends on a two-flop synchroniser,
# an asynchronous clear or the latch of the clock gate. their hold and removal
# checks against CLK are removed because they mean nothing there. the 20 ns
# setup bound still keeps their wiring short.
set_false_path -hold -from $asynchronous_inputs

# outputs
set_output_delay -clock CLK -max 20 [all_outputs]
set_output_delay -clock CLK -min 0 [all_outputs]
