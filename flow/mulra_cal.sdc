# Calibration logic constraints

current_design mulra_cal

set clk_period 100.0

create_clock -name clk -period $clk_period [get_ports clk]
set_clock_uncertainty -setup 0.5 [get_clocks clk]

# Comparator decision, settled within 30 ns of the edge that raises cmp_clk
set_input_delay -max 30.0 -clock clk [get_ports cmp]
set_input_delay -min 0.0 -clock clk [get_ports cmp]
set_driving_cell -lib_cell sg13g2_buf_1 [get_ports {cmp rst_n bypass pd}]

# rst_n is asserted asynchronously and released through the two-stage synchroniser, so only the
# synchroniser's own output is timed as a reset
set_false_path -from [get_ports rst_n]

# pd sets the restart flag asynchronously, and the search reads the flag only through two
# synchroniser stages, so pd is not timed into any register, as rst_n is not. Its paths to the
# mode outputs stay timed below.
set_false_path -from [get_ports pd] -to [all_registers]

# Clocked outputs into the kit buffers in front of the analog blocks
set clocked_outputs [get_ports {code[*] cmp_clk rep_en done cal_sat}]
set mode_outputs [get_ports {core_on byp_on bias_on}]
set_output_delay -max 20.0 -clock clk $clocked_outputs
set_output_delay -min 0.0 -clock clk $clocked_outputs
set_load 0.01 [all_outputs]

# Mode outputs follow bypass and pd with no clock, which may be stopped after done. 5 ns is a
# few gates and the kit output buffers many times over, and far inside the 0.5 us that the bias
# and the bypass path take to settle. core_on also follows done, with the same 5 ns from the
# register's clock pin.
set_max_delay 5.0 -from [get_ports {bypass pd}] -to $mode_outputs
set_max_delay 5.0 -from [all_registers -clock_pins] -to [get_ports core_on]

# 5% derate on every cell and net
set_timing_derate -early 0.95
set_timing_derate -late 1.05
