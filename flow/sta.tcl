# LIBERTY AND LAYOUT
# The flow's own read sets up the slow and fast corners from CORNERS and their Liberty lists.
source $::env(SCRIPTS_DIR)/util.tcl
source $::env(SCRIPTS_DIR)/read_liberty.tcl
read_db $::env(RESULTS_DIR)/6_final.odb
read_sdc $::env(SDC_FILE)
set_propagated_clock [all_clocks]

# The kit's extraction rules have one corner, so both corners take the same routed parasitics and the 5% net
# derate stands for the spread of the wires.
foreach corner $::env(CORNERS) {
    read_spef -corner $corner $::env(RESULTS_DIR)/6_final.spef
}

set report [open $::env(TIMING_REPORT) w]

# TESTER CLOCK
set clock [get_clocks clk]
puts $report "clock_period [expr {[$clock period] * 1e9}]"
puts $report "clock_fall [expr {[lindex [$clock waveform] 1] * 1e9}]"

# SLACK
# Setup includes recovery and hold includes removal, as OpenSTA groups them.
foreach corner $::env(CORNERS) {
    set scene [sta::find_scene $corner]
    puts $report "setup_slack_$corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]"
    puts $report "hold_slack_$corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]"

    # the output bus that the design hands to the drivers, seq or cells, named in its flow configuration
    set bus $::env(TIMED_OUTPUTS)
    set worst ""
    foreach path [find_timing_paths -to [get_ports "${bus}\[*\]"] -path_delay max -scenes $corner -endpoint_path_count 1 -group_path_count 100] {
        set slack [get_property $path slack]
        if {$worst eq "" || $slack < $worst} { set worst $slack }
    }
    puts $report "${bus}_slack_$corner $worst"
}

# TEST MODE
# A design whose test mode has constraints of its own is timed again under them, after the functional checks.
if {[info exists ::env(TEST_MODE_SDC)]} {
    read_sdc $::env(TEST_MODE_SDC)
    foreach corner $::env(CORNERS) {
        set scene [sta::find_scene $corner]
        puts $report "test_setup_slack_$corner [expr {[sta::worst_slack_scene $scene max] * 1e9}]"
        puts $report "test_hold_slack_$corner [expr {[sta::worst_slack_scene $scene min] * 1e9}]"
    }
}

# ELECTRICAL RULES AND PULSE WIDTH
# Liberty's slew, capacitance and fanout limits and the registers' pulse widths, at both corners. The
# counting functions of OpenSTA crash on this database, so the report itself is read.
report_check_types -max_slew -max_capacitance -max_fanout -min_pulse_width -violators > $::env(CHECKS_REPORT)

# ANTENNAS
puts $report "antenna_violations [check_antennas]"

puts $report "end"
close $report
