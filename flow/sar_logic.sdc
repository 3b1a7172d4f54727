# SAR logic constraints

# Clock at the fast-mode rate, which also covers the low-power mode
set period 500.0
create_clock -name clk -period $period [get_ports CLK]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive and load the ports like the kit cells around the block
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [all_inputs -no_clocks]
set_load 0.01 [all_outputs]

# Give pins from the bench a fifth of the period
set_input_delay -max [expr {0.2 * $period}] -clock clk [get_ports {RST_N EN MODE}]
set_input_delay -min 0 -clock clk [get_ports {RST_N EN MODE}]

# The comparator decides during the low half of CLK and may use nearly
# all of it, so Q gets only the last 20 ns before the rising edge.
set_input_delay -max [expr {$period - 20.0}] -clock clk [get_ports Q]
set_input_delay -min 0 -clock clk [get_ports Q]

# The DAC switches must change within 50 ns of the rising edge to leave
# the rest of the high half for settling. CLKC is a clock to the
# comparator, not data, so it gets no output delay and check_setup lists it
# as the one unconstrained endpoint. Its gate is timed at the gating cell.
set data_outputs [get_ports {SAMPLE FAST REF_* DOUT* DVALID}]
set_output_delay -max [expr {$period - 50.0}] -clock clk $data_outputs
set_output_delay -min 0 -clock clk $data_outputs
