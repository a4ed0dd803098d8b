vinca_pd sequences: supply-up under pd, a short wake and pd during reconnection

* SUPPLIES
* The blocks under test have their own supply sources, so that their current is read apart from the loads.
vdda_dut vdda 0 pwl(0 0 50n 0 250n {vdd})
vddd_dut vddd 0 pwl(0 0 50n 0 250n {vdd})
vload_supply load_supply 0 pwl(0 0 50n 0 250n {vdd})
vbench bench 0 pwl(0 0 50n 0 250n {vdd})

* REFERENCE CURRENT
ibench pgate 0 pwl(0 0 50n 0 250n 31.25u)
xpdiode pgate pgate bench bench sky130_fd_pr__pfet_01v8 L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
xpout iref_source pgate bench bench sky130_fd_pr__pfet_01v8 L=2 W=48 nf=1 ad=13.92 as=13.92 pd=96.58 ps=96.58
cpin iref_source 0 200f $ estimated pin and wire
vsense iref_source iref 0

* PIN DRIVERS
* pd is high from supply-up, released at 6 us for 200 ns, then released at 12 us and raised
* again after 50 ns, while the lines are still isolated, and finally released at 18 us. Each step
* leaves room for the longest bias-ready delay, about 4.1 us at ff_085C_1v98_rchigh.
vpd_in pd_in 0 pwl(0 0 50n 0 250n {vdd} 6u {vdd} 6.0001u 0 6.2u 0 6.2001u {vdd} 12u {vdd} 12.0001u 0 12.05u 0 12.0501u {vdd} 18u {vdd} 18.0001u 0)
xpd_buffer pd_in 0 0 bench bench pd sky130_fd_sc_hd__buf_2
vclk_in clk_in 0 pulse(0 {vdd} 2n 0.1n 0.1n 4.9n 10n)
xclk_buffer clk_in 0 0 bench bench clk sky130_fd_sc_hd__buf_4
xtest_buffer 0 0 0 bench bench test_en sky130_fd_sc_hd__buf_1

* DEVICES UNDER TEST
xbias iin vbn_m vbc_m vdda 0 vinca_bias
xpower pd iref iin vbn_m vbc_m vbn vbc off clk clk_cells test_en clk_seq ready vdda vddd 0 vinca_pd

* ARRAY AND LOADS
* Code 128: t1 to t4 steer to outp, t5 to t7 and the binary cells to outn.
xarray outp outn switch_gate switch_gate switch_gate switch_gate 0 0 0 0 0 0 0 switch_gate switch_gate switch_gate
+ 0 0 0 0 0 switch_gate switch_gate switch_gate switch_gate switch_gate vbn vbc 0 vinca_array
xload outp outn load_supply 0 vinca_load

* MEASURED UNIT
vmeasure unit_out 0 {vdd-0.2}
xunit_source unit_mid vbn 0 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xunit_cascode unit_common vbc unit_mid 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xunit_switch unit_out switch_gate unit_common 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* DRIVER STAND-INS
* Twelve driver inputs on off and on clk_cells, until vinca_driver exists. One of them drives
* every on-side switch gate of the array and of the measured unit.
xoff_driver off 0 0 load_supply load_supply switch_gate sky130_fd_sc_hd__inv_16
xoff_load1 off 0 0 load_supply load_supply nc_off1 sky130_fd_sc_hd__inv_1
xoff_load2 off 0 0 load_supply load_supply nc_off2 sky130_fd_sc_hd__inv_1
xoff_load3 off 0 0 load_supply load_supply nc_off3 sky130_fd_sc_hd__inv_1
xoff_load4 off 0 0 load_supply load_supply nc_off4 sky130_fd_sc_hd__inv_1
xoff_load5 off 0 0 load_supply load_supply nc_off5 sky130_fd_sc_hd__inv_1
xoff_load6 off 0 0 load_supply load_supply nc_off6 sky130_fd_sc_hd__inv_1
xoff_load7 off 0 0 load_supply load_supply nc_off7 sky130_fd_sc_hd__inv_1
xoff_load8 off 0 0 load_supply load_supply nc_off8 sky130_fd_sc_hd__inv_1
xoff_load9 off 0 0 load_supply load_supply nc_off9 sky130_fd_sc_hd__inv_1
xoff_load10 off 0 0 load_supply load_supply nc_off10 sky130_fd_sc_hd__inv_1
xoff_load11 off 0 0 load_supply load_supply nc_off11 sky130_fd_sc_hd__inv_1
xclk_load1 clk_cells 0 0 load_supply load_supply nc_clk1 sky130_fd_sc_hd__inv_2
xclk_load2 clk_cells 0 0 load_supply load_supply nc_clk2 sky130_fd_sc_hd__inv_2
xclk_load3 clk_cells 0 0 load_supply load_supply nc_clk3 sky130_fd_sc_hd__inv_2
xclk_load4 clk_cells 0 0 load_supply load_supply nc_clk4 sky130_fd_sc_hd__inv_2
xclk_load5 clk_cells 0 0 load_supply load_supply nc_clk5 sky130_fd_sc_hd__inv_2
xclk_load6 clk_cells 0 0 load_supply load_supply nc_clk6 sky130_fd_sc_hd__inv_2
xclk_load7 clk_cells 0 0 load_supply load_supply nc_clk7 sky130_fd_sc_hd__inv_2
xclk_load8 clk_cells 0 0 load_supply load_supply nc_clk8 sky130_fd_sc_hd__inv_2
xclk_load9 clk_cells 0 0 load_supply load_supply nc_clk9 sky130_fd_sc_hd__inv_2
xclk_load10 clk_cells 0 0 load_supply load_supply nc_clk10 sky130_fd_sc_hd__inv_2
xclk_load11 clk_cells 0 0 load_supply load_supply nc_clk11 sky130_fd_sc_hd__inv_2
xclk_load12 clk_cells 0 0 load_supply load_supply nc_clk12 sky130_fd_sc_hd__inv_2
xseq_load clk_seq 0 0 load_supply load_supply nc_seq sky130_fd_sc_hd__clkbuf_1

.save v(vbn) v(vbn_m) v(ready) v(off) v(pd) v(xpower.iso) v(xpower.open)

.control
tran 0.5n 21u
meas tran vbn_settled find v(vbn) at=20.9u

* SUPPLY-UP UNDER PD
meas tran ready1 when v(ready)=0.9 rise=1
meas tran iso1 when v(xpower.iso)=0.9 rise=1
meas tran off_before_ready max v(off) from=0.3u to={ready1-5n}
meas tran vbn_iso1 find v(vbn) at={iso1-1n}
let first_ready_us = ready1*1e6
let first_entry_ns = (iso1 - ready1)*1e9
let first_hold_error_mv = (vbn_iso1 - vbn_settled)*1e3
echo "first_ready_us = $&first_ready_us"
echo "first_entry_ns = $&first_entry_ns"
echo "off_before_ready_v = $&off_before_ready"
echo "first_hold_error_mv = $&first_hold_error_mv"

* SHORT WAKE
meas tran ready_released1 find v(ready) at=6.01u
meas tran reconnect1 when v(xpower.iso)=0.9 fall=1
meas tran ready2 when v(ready)=0.9 rise=2
meas tran iso2 when v(xpower.iso)=0.9 rise=2
meas tran off_short_wake max v(off) from=6.01u to={ready2-5n}
meas tran vbn_iso2 find v(vbn) at={iso2-1n}
let short_reconnect_ns = (reconnect1 - 6u)*1e9
let short_ready_us = (ready2 - 6u)*1e6
let short_entry_ns = (iso2 - ready2)*1e9
let short_hold_error_mv = (vbn_iso2 - vbn_settled)*1e3
echo "ready_after_release_v = $&ready_released1"
echo "short_reconnect_ns = $&short_reconnect_ns"
echo "short_ready_us = $&short_ready_us"
echo "short_entry_ns = $&short_entry_ns"
echo "off_short_wake_v = $&off_short_wake"
echo "short_hold_error_mv = $&short_hold_error_mv"

* PD DURING RECONNECTION
meas tran reconnect2 when v(xpower.iso)=0.9 fall=2
meas tran ready3 when v(ready)=0.9 rise=3
meas tran iso3 when v(xpower.iso)=0.9 rise=3
meas tran off_reconnect max v(off) from=12.01u to={ready3-5n}
meas tran open_reconnect max v(xpower.open) from=12.01u to={ready3-5n}
meas tran vbn_iso3 find v(vbn) at={iso3-1n}
let late_reconnect_ns = (reconnect2 - 12u)*1e9
let late_ready_us = (ready3 - 12u)*1e6
let late_hold_error_mv = (vbn_iso3 - vbn_settled)*1e3
echo "late_reconnect_ns = $&late_reconnect_ns"
echo "late_ready_us = $&late_ready_us"
echo "off_reconnect_v = $&off_reconnect"
echo "open_reconnect_v = $&open_reconnect"
echo "late_hold_error_mv = $&late_hold_error_mv"
.endc
.end
