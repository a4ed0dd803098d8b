# TESTER CLOCK
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# clk_seq leaves the clkbuf_2 of the test_en gate in vinca_pd, and rst_n a pin buffer.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_2 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_4 -pin X [get_ports rst_n]
set_load 0.01 [all_outputs]

# SEQ AND DONE
# Both launch on the falling edge and are captured at the next rising edge. seq is captured by the driver
# latches behind the test mux and decoder, which take 3 ns of the low phase. done goes to the macro pin,
# where the tester strobes it at the rising edge.
set_output_delay -clock clk -max 3.0 [get_ports {seq[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {seq[*]}]
set_output_delay -clock clk -max 0.0 [get_ports done]
set_output_delay -clock clk -min 0.0 [get_ports done]

# RESET
# The tester releases rst_n 1 to 3 ns after a rising edge, ahead of the falling edge that the registers use.
set_input_delay -clock clk -max 3.0 [get_ports rst_n]
set_input_delay -clock clk -min 1.0 [get_ports rst_n]
