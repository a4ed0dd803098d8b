vinca supply current: whole macro, a code pattern at one update rate
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fixture.spice
.include $ROOT/spice/vinca_dac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vload vdda_load 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* Rising clock edges at multiples of the period. The codes change 2 ns after an edge and are written into
* a code file by the measurement, one source a bit.
.param period=$PERIOD edge=100p
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
.include $CODES
vpd pd 0 0
vtest test_en 0 0
vdem dem_en 0 $DEM_LEVEL

* MACRO
xpins d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 macro_without_sequencer
xload outp outn vdda_load 0 vinca_load

* Every supply is read as the mean over whole periods. At the ramp's truncation allowance vddd read 5% low
* at 100 MHz, so the measurement passes the settle bench's.
.tran 20p $STOP_TIME 0 1n
.control
set num_threads=1
option trtol = $TRUNCATION
save i(vdda) i(vload) i(vddd) i(viref)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata $DATA i(vdda) i(vload) i(vddd) i(viref)
.endc
.end
