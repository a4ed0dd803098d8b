export DESIGN_NAME = vinca_testseq
export PLATFORM = sky130hd

export VERILOG_FILES = $(VINCA_ROOT)/rtl/vinca_testseq.sv
export SDC_FILE = $(VINCA_ROOT)/flow/vinca_testseq.sdc
export TIMED_OUTPUTS = seq

# TIMING CORNERS
# At 1.60 V the kit's slow cells are slower cold than hot, so ss_n40C_1v60 bounds the slow end of 1.62 V and
# -40 to 85 C. No fast file reaches 1.98 V. ff_n40C_1v95 has the fastest flip-flops of the kit's 1.95 V files,
# which start every hold path here, and the 5% early derate covers the last 0.03 V.
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Repair aims above zero slack, so that the timing of the routed parasitics afterwards keeps a margin.
export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# FLOORPLAN
# A 40 um core takes one met4 and one met5 strap of the stock grid.
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# CLOCK TREE AND PORTS
# seq launches on the falling edge and has only the low phase less 3 ns, so every picosecond of clock latency
# comes off its slack. The tree of 18 registers is built from the small clock buffers, which have the least
# delay at these loads, and the outputs go unbuffered to the test mux beside the block.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 20 \
    -sink_clustering_max_diameter 100 -root_buf sky130_fd_sc_hd__clkbuf_2 \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}
export BUFFER_PORTS_ARGS = -inputs
