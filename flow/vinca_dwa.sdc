# CELL CLOCK
# clk is clk_cells, which also clocks the driver latches, so every time below is taken from its rising edge
# at the drivers. clk_cells lags the macro's clk pin by the cell clock gate, under 1 ns at ss.
create_clock -name clk -period 10.0 -waveform {0.0 5.0} [get_ports clk]
set_clock_uncertainty -setup 0.2 [get_clocks clk]
set_clock_uncertainty -hold 0.05 [get_clocks clk]

# DERATES
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# DRIVERS AND LOADS
# clk_cells leaves the clkbuf_16 of vinca_pd, and test_select and off its buf_2 cells. The thermometer bits
# leave single-strength decoder gates. Each cells bit runs to the input inverter of its driver in the row,
# 9 fF with its lane in the extracted row, and the wire to the row.
set_driving_cell -lib_cell sky130_fd_sc_hd__clkbuf_16 -pin X [get_ports clk]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_1 -pin X [get_ports {thermometer[*]}]
set_driving_cell -lib_cell sky130_fd_sc_hd__buf_2 -pin X [get_ports {test_select off dem_en}]
set_load 0.025 [all_outputs]

# THERMOMETER
# The decoder takes 1.09 ns at most from a code pin to its last thermometer edge at ss_n40C_1v62, and
# 0.27 ns at least at ff_085C_1v98 (the pins and decoder of the decoder_truth deck through every MSB
# transition, run at both corners on ea67d9d). d changes 1 to 5 ns after the rising edge of clk, so the
# thermometer arrives by 6.1 ns. The early bound takes the whole 1 ns of clk_cells latency off the 1 ns of
# d hold. Test mode, where seq arrives later, is timed by flow/vinca_dwa_test.sdc.
set_input_delay -clock clk -max 6.1 [get_ports {thermometer[*]}]
set_input_delay -clock clk -min 0.27 [get_ports {thermometer[*]}]

# TEST SELECT
# seq_select leaves the falling-edge gate register of vinca_pd. 2 ns after the falling edge bounds its
# nor3, nor2 and buf_2 into the twelve mux selects at the slow corner.
set_input_delay -clock clk -max 7.0 [get_ports test_select]
set_input_delay -clock clk -min 4.0 [get_ports test_select]

# STATIC AND ASYNCHRONOUS INPUTS
# dem_en is a static pin, and its falling-edge register has the low phase of clk to resolve before the
# capture that uses it. off is released while the cell clock gate holds clk_cells low, and the gate opens only after the
# next falling edge of clk, so recovery and removal have half a period at least.
set_false_path -from [get_ports {dem_en off}]

# CELLS TO THE DRIVERS
# The driver latch needs 0.22 ns of setup for a falling d and 0.18 ns for a rising one at ss_n40C_1v62
# (driver_setup block bench), taken as 0.5 ns with the wire to the row. Its capture window closes 0.11 ns
# (ss) and 0.04 ns (ff) before the clock edge, so a hold of zero is kept as margin.
set_output_delay -clock clk -max 0.5 [get_ports {cells[*]}]
set_output_delay -clock clk -min 0.0 [get_ports {cells[*]}]
