vinca wake_sequence: supplies rise under pd, a short wake, then 10 us of power-down released into mid-scale
.include benches/fixture.spice
.include spice/vinca_dac.spice

* SUPPLIES
* Every supply rises from 0 V over 1 us with pd already high, so the held lines start uncharged.
vdda vdda 0 pwl(0 0 1u {vdd})
vload vdda_load 0 pwl(0 0 1u {vdd})
vddd vddd 0 pwl(0 0 1u {vdd})
vbench vbench 0 pwl(0 0 1u {vdd})

* STIMULUS
* pd follows the bench supply up, falls at 6.0075 us for 200 ns, so that bias-ready is cleared and pd
* comes back before it is set again, then stays high for 10 us and falls at 16.2075 us, each time while
* clk is low. Code 128 is applied before the last release and held through the 1.5 us window, then code
* 255 and code 0 give the LSB.
* The clock runs through the supply ramp, through the short wake, through the 0.5 us in which ipd is read
* from 11.0 us, and from 16.1 us to the end. It rests low in between, while the macro only waits on the
* first charge of the lines and on its timers, so that the run can take long steps there. Both entries
* therefore happen with the clock at rest, while the wake bench enters with it running. The pulse trains
* are in series, and each is at 0 V outside its own pulses.
* After the last release the source ramps over 1 ns, which the pin buffer sharpens, as in the wake bench.
vclk_supply clk clk_short pulse(0 {vdd} 0 100p 100p 4.9n 10n 110)
vclk_short clk_short clk_read pulse(0 {vdd} 5.95u 100p 100p 4.9n 10n 30)
vclk_read clk_read clk_wake pulse(0 {vdd} 10.9u 100p 100p 4.9n 10n 60)
vclk_wake clk_wake 0 pulse(0 {vdd} 16.1u 1n 1n 4n 10n)
vlow d_low 0 pwl(0 0 17.7125u 0 17.7126u {vdd} 17.7625u {vdd} 17.7626u 0)
vd7 d7 0 pwl(0 0 16.1025u 0 16.1026u {vdd} 17.7625u {vdd} 17.7626u 0)
vpd pd 0 pwl(0 0 1u {vdd} 6.0075u {vdd} 6.0076u 0 6.2075u 0 6.2076u {vdd} 16.2075u {vdd} 16.2076u 0)
vtest test_en 0 0

* MACRO
xpins d_low d_low d_low d_low d_low d_low d_low d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
* dem_en stays low, so the thermometer is wired past vinca_dwa (bench fixture).
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 macro_without_rotation
xload outp outn vdda_load 0 vinca_load

.tran 1n 17.82u 0 100n
.control
* The truncation allowance comes from wake_trtol of the configuration. Newton keeps the plan's reltol.
option trtol = $wake_trtol
save v(pd_pin) v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vbc) v(xdut.xcore.ready) v(xdut.xcore.xpd.iso) i(vdda) i(vload) i(vddd) i(viref)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd_pin) v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vbc) v(xdut.xcore.ready) v(xdut.xcore.xpd.iso) i(vdda) i(vload) i(vddd) i(viref)
echo "full_scale_sample_s 1.776e-05" > wake_timing.txt
echo "zero_sample_s 1.7815e-05" >> wake_timing.txt
echo "entry_s 1.1e-05" >> wake_timing.txt
echo "short_release_s 6.0075e-06" >> wake_timing.txt
echo "release_s 1.62075e-05" >> wake_timing.txt
echo "window_s 1.5e-06" >> wake_timing.txt
echo "final_s 2e-07" >> wake_timing.txt
echo "powerdown_from_s 1.1e-05" >> wake_timing.txt
echo "powerdown_to_s 1.15e-05" >> wake_timing.txt
.endc
.end
