vinca vddd branches: every device current of the whole macro in power-down

.include benches/fixture.spice
.include spice/vinca_dac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vload vdda_load 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* As in the wake bench: code 255, then code 0 from 92 ns, pd from 200 ns. The clock stops after 40 cycles,
* so that the last 100 ns hold only the static currents of the power-down state.
vclk clk 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n 40)
vlow d_low 0 pwl(0 {vdd} 92n {vdd} 92.1n 0)
vd7 d7 0 pwl(0 {vdd} 92n {vdd} 92.1n 0)
vpd pd 0 pwl(0 0 200n 0 200.1n {vdd})
vtest test_en 0 0

* MACRO
xpins d_low d_low d_low d_low d_low d_low d_low d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 vinca_dac
xload outp outn vdda_load 0 vinca_load

* Only the last 100 ns are kept, with every device current.
.options savecurrents
.tran 1n 2u 1.9u 100n
.control
run
set filetype=ascii
write branches.raw
.endc
.end
