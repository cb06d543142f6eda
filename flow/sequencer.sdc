current_design sequencer

create_clock -name clk -period 10.0 [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

set settings [get_ports {reset_n pc_en force_lg tp_en}]
set phases [all_outputs]

set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 $phases

set_input_delay -clock clk -max 2.0 $settings
set_input_delay -clock clk -min 0.1 $settings
set_output_delay -clock clk -max 2.0 $phases
set_output_delay -clock clk -min 0.0 $phases

# the trigger is asynchronous and only reaches the first synchroniser stage, so it is
# bounded in length and has no hold check
set_input_delay -clock clk 0.0 [get_ports trigger]
set_max_delay 5.0 -ignore_clock_latency -from [get_ports trigger]
set_false_path -hold -from [get_ports trigger]

set_timing_derate -early 0.95
set_timing_derate -late 1.05
