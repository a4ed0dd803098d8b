vinca wake: whole macro, 10 us of power-down released into mid-scale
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
* Code 255 until 92 ns and code 0 after it give the LSB. pd is high from 200 ns to 10.2075 us, so that it
* falls while clk is low, and code 128 is applied 105 ns before the release.
* The clock runs through the entry, through the 0.5 us in which ipd is read from 2.2 us, and from 10.1 us
* to the end. It rests low in between, where the macro is static and the run can take long steps.
* The three pulse trains are in series, and each is at 0 V outside its own pulses. After the release the
* source ramps over 1 ns, which the pin buffer sharpens, so that the long window takes fewer steps. Through
* the reading of ipd it keeps 100 ps ramps, since coarser steps at the edges leave tens of nA of charge error.
vclk_entry clk clk_read pulse(0 {vdd} 0 100p 100p 4.9n 10n 40)
vclk_read clk_read clk_wake pulse(0 {vdd} 2.1u 100p 100p 4.9n 10n 60)
vclk_wake clk_wake 0 pulse(0 {vdd} 10.1u 1n 1n 4n 10n)
vlow d_low 0 pwl(0 {vdd} 92n {vdd} 92.1n 0)
vd7 d7 0 pwl(0 {vdd} 92n {vdd} 92.1n 0 10.1025u 0 10.1026u {vdd})
vpd pd 0 pwl(0 0 200n 0 200.1n {vdd} 10.2075u {vdd} 10.2076u 0)
vtest test_en 0 0

* MACRO
xpins d_low d_low d_low d_low d_low d_low d_low d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
* The sequencer is held in reset with its clock gated throughout, and dem_en stays low, so the macro runs
* without the sequencer and with the thermometer wired past vinca_dwa (bench fixture). The leakage of both
* routed blocks as the macro holds them in power-down comes from benches/logic_leakage.sp at the same corner.
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 macro_without_rotation
xload outp outn vdda_load 0 vinca_load

.tran 1n 11.7075u 0 100n
.control
set num_threads=1
* The truncation allowance comes from wake_trtol of the configuration. Newton keeps the plan's reltol.
option trtol = $TRUNCATION
save v(pd_pin) v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vbc) i(vdda) i(vload) i(vddd) i(viref)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd_pin) v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vbc) i(vdda) i(vload) i(vddd) i(viref)
echo "full_scale_sample_s 9.95e-08" > wake_timing.txt
echo "zero_sample_s 1.95e-07" >> wake_timing.txt
echo "entry_s 2e-07" >> wake_timing.txt
echo "release_s 1.02075e-05" >> wake_timing.txt
echo "window_s 1.5e-06" >> wake_timing.txt
echo "final_s 2e-07" >> wake_timing.txt
echo "powerdown_from_s 2.2e-06" >> wake_timing.txt
echo "powerdown_to_s 2.7e-06" >> wake_timing.txt
.endc
.end
