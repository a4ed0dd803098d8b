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
* pd follows the bench supply up, falls at 4.0075 us for 200 ns, so that bias-ready is cleared and pd
* comes back before it is set again, then stays high for 10 us and falls at 14.2075 us, each time while
* clk is low. Code 128 is applied before the last release and held through the 1.5 us window, then code
* 255 and code 0 give the LSB.
vclk clk 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
vlow d_low 0 pwl(0 0 15.7125u 0 15.7126u {vdd} 15.7625u {vdd} 15.7626u 0)
vd7 d7 0 pwl(0 0 14.1025u 0 14.1026u {vdd} 15.7625u {vdd} 15.7626u 0)
vpd pd 0 pwl(0 0 1u {vdd} 4.0075u {vdd} 4.0076u 0 4.2075u 0 4.2076u {vdd} 14.2075u {vdd} 14.2076u 0)
vtest test_en 0 0

* MACRO
xpins d_low d_low d_low d_low d_low d_low d_low d7 clk pd test_en
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 vinca_dac
xload outp outn vdda_load 0 vinca_load

.tran 50p 15.82u 0 1n
.control
save v(pd_pin) v(outp) v(outn) v(xdut.vbn) v(xdut.vbc) i(vdda) i(vload) i(vddd) i(viref)
run
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd_pin) v(outp) v(outn) v(xdut.vbn) v(xdut.vbc) i(vdda) i(vload) i(vddd) i(viref)
echo "full_scale_sample_s 1.576e-05" > wake_timing.txt
echo "zero_sample_s 1.5815e-05" >> wake_timing.txt
echo "entry_s 8e-06" >> wake_timing.txt
echo "release_s 1.42075e-05" >> wake_timing.txt
echo "window_s 1.5e-06" >> wake_timing.txt
echo "final_s 2e-07" >> wake_timing.txt
echo "powerdown_from_s 9e-06" >> wake_timing.txt
echo "powerdown_to_s 1.4e-05" >> wake_timing.txt
.endc
.end
