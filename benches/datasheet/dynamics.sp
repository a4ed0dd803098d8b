vinca dynamics: whole macro, full-scale steps, every major carry and a held code at 100 MS/s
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
* Rising clock edges at multiples of 10 ns. The codes change 2 ns after an edge and are written into
* dynamics_codes.spice by the measurement, one source a bit.
.param period=10n edge=100p
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
.include dynamics_codes.spice
vpd pd 0 0
vtest test_en 0 0

* MACRO
xpins d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 macro_without_sequencer
xload outp outn vdda_load 0 vinca_load

* The settle bench's 200 ps step limit and truncation allowance hold through every settling window.
.tran 10p $STOP_TIME 0 200p
.control
set num_threads=1
option trtol = $TRUNCATION
save v(clk_pin) v(outp) v(outn)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata dynamics.dat v(clk_pin) v(outp) v(outn)
.endc
.end
