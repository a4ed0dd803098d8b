# TEST MODE
# Read by flow/sta.tcl after the functional constraints. seq may arrive 6.8 ns after the rising edge
# (3 ns and the uncertainty before the next one, flow/vinca_testseq.sdc), so the thermometer arrives by
# 7.9 ns. With test_select high only the bypass term carries it to the cells.
set_case_analysis 1 [get_ports test_select]
set_input_delay -clock clk -max 7.9 [get_ports {thermometer[*]}]
