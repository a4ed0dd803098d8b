vinca settle: whole macro, codes alternating 0 and 255, then 127 and 128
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
* Code n is applied 2 ns after rising edge n+4 (edges at multiples of 10 ns) and captured at the next edge.
* Codes 0 to 7 alternate 255 and 0, codes 8 to 19 alternate 127 and 128.
.param period=10n lead=40n skew=2n edge=100p
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vlow d_low 0 pulse(0 {vdd} {lead+skew} {edge} {edge} {period-edge} {2*period})
vd7 d7 0 pwl(0 0
+ 42n 0 42.1n {vdd} 52n {vdd} 52.1n 0
+ 62n 0 62.1n {vdd} 72n {vdd} 72.1n 0
+ 82n 0 82.1n {vdd} 92n {vdd} 92.1n 0
+ 102n 0 102.1n {vdd} 112n {vdd} 112.1n 0
+ 132n 0 132.1n {vdd} 142n {vdd} 142.1n 0
+ 152n 0 152.1n {vdd} 162n {vdd} 162.1n 0
+ 172n 0 172.1n {vdd} 182n {vdd} 182.1n 0
+ 192n 0 192.1n {vdd} 202n {vdd} 202.1n 0
+ 212n 0 212.1n {vdd} 222n {vdd} 222.1n 0
+ 232n 0 232.1n {vdd} 242n {vdd} 242.1n 0)
vpd pd 0 0
vtest test_en 0 0

* MACRO
xpins d_low d_low d_low d_low d_low d_low d_low d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
* The measurement picks the macro: with vinca_dwa where supply_active is judged, wired past it elsewhere.
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 $MACRO
xload outp outn vdda_load 0 vinca_load

* The 200 ps step limit holds through every settling window.
.tran 10p 255n 0 200p
.control
set num_threads=1
* The truncation allowance comes from trtol of the configuration. Newton keeps the plan's reltol.
option trtol = $TRUNCATION
save v(clk_pin) v(outp) v(outn) v(xdut.xcore.xarray.common_t4) i(vdda) i(vload) i(vddd) i(viref)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata settle.dat v(clk_pin) v(outp) v(outn) v(xdut.xcore.xarray.common_t4) i(vdda) i(vload) i(vddd) i(viref)
echo "lead_s 4e-08" > settle_timing.txt
echo "period_s 1e-08" >> settle_timing.txt
echo "full_scale_code 6" >> settle_timing.txt
echo "zero_code 7" >> settle_timing.txt
echo "supply_codes 0 7" >> settle_timing.txt
echo "carry_codes 9 19" >> settle_timing.txt
.endc
.end
