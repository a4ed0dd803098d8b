vinca test-mode supply current: whole macro with its routed sequencer, test_en high, the ramp at 100 MHz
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

* PINS
* As in the testmode_ramp bench: the tester clock rises every 10 ns from 10 ns, test_en is high from the
* start and rst_n is released at 17 ns, so the capture edge at 20 ns takes code 0. d[7:0] is held low.
.param period=10n edge=100p
vclk clk 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
vreset reset 0 pwl(0 0 17n 0 {17n+edge} {vdd})
xpins 0 0 0 0 0 0 0 0 clk 0 vbench 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin tied_reset_pin vbench bench_pins
xpin_reset reset reset_pin vbench bench_pin
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0

* MACRO
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 vinca_dac
xload outp outn vdda_load 0 vinca_load

* The sequencer's flip-flops count right at the settle bench's truncation allowance with reltol 1e-4.
.tran 20p $STOP_TIME 0 1n
.control
set num_threads=1
option trtol = $TRUNCATION
save i(vdda) i(vload) i(vddd) i(viref) v(outp) v(outn)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata $DATA i(vdda) i(vload) i(vddd) i(viref) v(outp) v(outn)
.endc
.end
