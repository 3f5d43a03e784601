# zebdualrate_output at 16 MS/s
current_design zebdualrate_output

set clk_period 62.5
create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# 5% derate, early and late, on cells and nets
set_timing_derate -early -cell_delay -net_delay 0.95
set_timing_derate -late -cell_delay -net_delay 1.05

# port drive and load
set data_inputs [get_ports {rst_n dout[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X [get_ports clk]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $data_inputs
set_load 0.01 [all_outputs]

# DOUT leaves the retiming latches after the falling edge, a third of the half period
# at most, and is captured on the next rising edge.
set_input_delay -clock clk -clock_fall -max 10.0 [get_ports {dout[*]}]
set_input_delay -clock clk -clock_fall -min 0.5 [get_ports {dout[*]}]

# rst_n is asynchronous and only reaches the synchronizer's clear pins. The input delay
# anchors it to clk, its release keeps a bound of one period, and removal is not checked.
set_input_delay -clock clk 0.0 [get_ports rst_n]
set_max_delay -ignore_clock_latency $clk_period -from [get_ports rst_n]
set_false_path -hold -from [get_ports rst_n]

# the next stage is clocked by the same rising edge
set_output_delay -clock clk -max [expr {0.2 * $clk_period}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]
