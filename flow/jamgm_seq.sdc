# Sequencer constraints, 100 MHz clk
current_design jamgm_seq

set clk_period 10.0
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty 0.1 [get_clocks clk]

# Board side
set_driving_cell -lib_cell sg13g2_buf_4 [all_inputs]
set_load 0.01 [all_outputs]

# precharge, hold and ready are used a cycle or more later, by the CMFB and hold switch drivers and the
# chip's logic
set_output_delay -max 2.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]

# en is asynchronous to clk and goes through a two-flop synchroniser, so its paths keep a bound of one
# period and get no hold check
set_input_delay 0.0 -clock clk [get_ports en]
set_max_delay $clk_period -from [get_ports en] -ignore_clock_latency
set_false_path -hold -from [get_ports en]

# Derate
set_timing_derate -early 0.95
set_timing_derate -late 1.05
