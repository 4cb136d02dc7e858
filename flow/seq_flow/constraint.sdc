create_clock -name clk -period 10 [get_ports clk]
set_clock_uncertainty 0.2 [get_clocks clk]

# 5 % on every delay, early and late
set_timing_derate -early 0.95
set_timing_derate -late 1.05

set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 [all_inputs]
set_load 0.01 [all_outputs]

# code and range from the tile's registers
set_input_delay 3 -clock clk [get_ports {d[*] range_sel[*]}]
set_input_delay 0 -clock clk -min [get_ports {d[*] range_sel[*]}]

# EN clears every register at once, and the sequencer leaves OFF only through the synchroniser
set_false_path -from [get_ports resetn]

# the drivers' master latches close on the falling edge: 0.5 ns of setup and 0.3 ns of skew to CLKB
set_output_delay 0.8 -clock clk -clock_fall [get_ports {dat[*] cal[*] lsb[*]}]
set_output_delay 0 -clock clk -clock_fall -min [get_ports {dat[*] cal[*] lsb[*]}]

# the sample switches, the bus dump, READY and bias_gen's boost and range are not retimed
set_output_delay 1 -clock clk [get_ports {smp[*] pre ready boost rsel[*]}]
set_output_delay 0 -clock clk -min [get_ports {smp[*] pre ready boost rsel[*]}]
