# Calibration logic constraints

current_design mulra_cal

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# Comparator decision, settled within 30 ns of the edge that raises cmp_clk
set_input_delay -max 30.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {cmp rst_n}]

# rst_n is asserted asynchronously and released through the two-stage synchroniser, so only the
# synchroniser's own output is timed as a reset
set_false_path -from [get_ports rst_n]

# Outputs into the kit buffers in front of the analog blocks
set_output_delay -max 20.0 -clock clk [all_outputs]
set_output_delay -min 0.0 -clock clk [all_outputs]
set_load 0.01 [all_outputs]

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
