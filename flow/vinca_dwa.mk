export DESIGN_NAME = vinca_dwa
export PLATFORM = sky130hd

export VERILOG_FILES = $(VINCA_ROOT)/rtl/vinca_dwa.sv
export SDC_FILE = $(VINCA_ROOT)/flow/vinca_dwa.sdc
export TIMED_OUTPUTS = cells
export TEST_MODE_SDC = $(VINCA_ROOT)/flow/vinca_dwa_test.sdc

# Synthesis would merge the bypass into the rotation's AND-OR, three gates deep, so it keeps the bypass apart.
export SYNTH_KEEP_MODULES = vinca_dwa_bypass

# TIMING CORNERS
# The sequencer's corners and margins, for the same reasons (flow/vinca_testseq.mk).
LIBERTY = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib
export CORNERS = slow fast
export SLOW_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIBERTY)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1
export SETUP_SLACK_MARGIN = 0.3

# FLOORPLAN
export DIE_AREA = 0 0 50 50
export CORE_AREA = 5 5 45 45
export PLACE_DENSITY = 0.5

# PORTS AND CLOCK TREE
# Each thermometer bit fans out to about fifteen gates, which would load the decoder's single-strength
# outputs beyond the load at which its delay was measured, so the inputs are buffered. The default port
# buffer is a delay cell that took 1 ns at the slow corner, so buf_4 is named. The outputs go unbuffered
# to the driver row.
export BUFFER_PORTS_ARGS = -inputs -buffer_cell sky130_fd_sc_hd__buf_4
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -sink_clustering_size 20 \
    -sink_clustering_max_diameter 100 -root_buf sky130_fd_sc_hd__clkbuf_2 \
    -buf_list {sky130_fd_sc_hd__clkbuf_2 sky130_fd_sc_hd__clkbuf_4}
