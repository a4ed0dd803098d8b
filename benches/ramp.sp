vinca ramp: whole macro, codes 0 to 255 at 100 MS/s
.include benches/fixture.spice
.include spice/vinca_dac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vload vdda_load 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* Code n is applied 2 ns after rising edge n+4, captured at the next edge and sampled 0.5 ns before the one after.
* Edges are at multiples of 10 ns, and four edges of code 0 lead in. The sources ramp over 1 ns, and the pin
* buffers sharpen that to their own edge: 100 ps ramps cost a quarter more steps at every breakpoint.
.param period=10n lead=40n skew=2n edge=1n
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vd0 d0 0 pulse(0 {vdd} {lead+1*period+skew} {edge} {edge} {1*period-edge} {2*period})
vd1 d1 0 pulse(0 {vdd} {lead+2*period+skew} {edge} {edge} {2*period-edge} {4*period})
vd2 d2 0 pulse(0 {vdd} {lead+4*period+skew} {edge} {edge} {4*period-edge} {8*period})
vd3 d3 0 pulse(0 {vdd} {lead+8*period+skew} {edge} {edge} {8*period-edge} {16*period})
vd4 d4 0 pulse(0 {vdd} {lead+16*period+skew} {edge} {edge} {16*period-edge} {32*period})
vd5 d5 0 pulse(0 {vdd} {lead+32*period+skew} {edge} {edge} {32*period-edge} {64*period})
vd6 d6 0 pulse(0 {vdd} {lead+64*period+skew} {edge} {edge} {64*period-edge} {128*period})
vd7 d7 0 pulse(0 {vdd} {lead+128*period+skew} {edge} {edge} {128*period-edge} {256*period})
vpd pd 0 0
vtest test_en 0 0

* MACRO
xpins d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
* dem_en stays low, so the thermometer is wired past vinca_dwa (bench fixture).
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 macro_without_rotation
xload outp outn vdda_load 0 vinca_load

.tran 20p 2610n 0 2n
.control
* The truncation allowance comes from ramp_trtol of the configuration. Newton keeps the plan's reltol.
option trtol = $ramp_trtol
save v(outp) v(outn) i(vload)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata ramp.dat v(outp) v(outn) i(vload)
echo "first_sample_s 5.95e-08" > ramp_timing.txt
echo "period_s 1e-08" >> ramp_timing.txt
echo "codes 256" >> ramp_timing.txt
.endc
.end
