current_design riclock_logic

set clk_period 781.25
set io_delay [expr {0.3 * $clk_period}]

create_clock -name clk -period $clk_period [get_ports clk]

# derated here too, so the flow repairs what the flow bench times
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]

# comparator decision, valid 60 ns after the rising edge at the slow corner
set_input_delay -clock clk -max 60 [get_ports d]
set_input_delay -clock clk -min 0 [get_ports d]

# sequencer, synchronous to clk
# A minimum delay of 0 takes no credit for the sequencer's clock-to-output, so the flow
# repairs hold against the earliest change.
set sequencer [get_ports {rst_n start mode[*] periods[*]}]
set_input_delay -clock clk -max $io_delay $sequencer
set_input_delay -clock clk -min 0 $sequencer

# analog blocks and chip
set_output_delay -clock clk -max $io_delay [all_outputs]
set_output_delay -clock clk -min 0 [all_outputs]
set_load 0.005 [all_outputs]
