# ----------------------------------------------------------------------------
# constraint.sdc  clock, ports and derate of the sequencer
# ----------------------------------------------------------------------------
current_design popsca_ctrl

# ---------------------------------------------------------------- clock
set clk_period 10.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.20 [get_clocks clk]
set_clock_uncertainty -hold  0.05 [get_clocks clk]

# ---------------------------------------------------------------- derate
set derate 0.05

set_timing_derate -early -cell_delay [expr {1.0 - $derate}]
set_timing_derate -late  -cell_delay [expr {1.0 + $derate}]
set_timing_derate -early -net_delay  [expr {1.0 - $derate}]
set_timing_derate -late  -net_delay  [expr {1.0 + $derate}]

# ---------------------------------------------------------------- ports
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [all_inputs]
set_load 0.010 [all_outputs]

set static_inputs [get_ports {cal_en trim_set[*]}]

set_input_delay  -clock clk -max 2.0 $static_inputs
set_input_delay  -clock clk -min 0.0 $static_inputs
set_output_delay -clock clk -max 2.0 [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# COMP and RST_N are asynchronous and each enters a two-flop synchroniser.
# They keep a bound of one period from the pin and have no hold check.
set_max_delay $clk_period -ignore_clock_latency -from [get_ports {comp rst_n}]
set_false_path -hold -from [get_ports {comp rst_n}]
