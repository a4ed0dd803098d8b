vinca_bias and vinca_pd through supply-up, 10 us of power-down and wake

.param tpd = 5u
.param trelease = 15u

* PIN DRIVERS
vpd_in pd_in 0 pwl(0 0 {tpd} 0 {tpd+0.1n} {vdd} {trelease} {vdd} {trelease+0.1n} 0)
.include benches/blocks/pd_fixture.spice

.save v(vbn) v(vbn_m) v(vbc) v(vbc_m) v(ready) v(off) v(clk_cells) v(pd) v(xpower.iso) v(xpower.open)
.save i(vmeasure) i(vdda_dut) i(vddd_dut) i(vsense)

.control
* The run goes on until bias-ready returns, about 4 us after the release with the slowest timer.
tran 0.5n 20.5u

* SUPPLY-UP
meas tran ready_time_us when v(ready)=0.9 rise=1
let ready_time_us = ready_time_us*1e6
meas tran vbn_at_ready find v(vbn) when v(ready)=0.9 rise=1
meas tran vbn_active find v(vbn) at=4.99u
meas tran vbc_active find v(vbc) at=4.99u
let ready_error_mv = (vbn_at_ready - vbn_active)*1e3
meas tran iunit_active avg i(vmeasure) from=4.8u to=4.99u
meas tran iref_active avg i(vsense) from=4.8u to=4.99u
let iunit_active_ua = -iunit_active*1e6
let ratio_error_pct = (-8*iunit_active/iref_active - 1)*100
echo "ready_time_us = $&ready_time_us"
echo "ready_error_mv = $&ready_error_mv"
echo "vbn_active_v = $&vbn_active"
echo "vbc_active_v = $&vbc_active"
echo "iunit_active_ua = $&iunit_active_ua"
echo "ratio_error_pct = $&ratio_error_pct"

* ENTRY ORDER
meas tran entry_pd when v(pd)=0.9 rise=1 td=4.9u
meas tran entry_iso when v(xpower.iso)=0.9 rise=1 td=4.9u
meas tran entry_off when v(off)=0.9 rise=1 td=4.9u
meas tran entry_open when v(xpower.open)=0.9 rise=1 td=4.9u
let iso_delay_ns = (entry_iso - entry_pd)*1e9
let off_after_iso_ns = (entry_off - entry_iso)*1e9
let open_after_off_ns = (entry_open - entry_off)*1e9
echo "iso_delay_ns = $&iso_delay_ns"
echo "off_after_iso_ns = $&off_after_iso_ns"
echo "open_after_off_ns = $&open_after_off_ns"

* HELD LINES
meas tran vbn_before find v(vbn) at=4.999u
meas tran vbn_isolated find v(vbn) at=5.005u
meas tran vbn_start find v(vbn) at=5.2u
meas tran vbn_end find v(vbn) at=14.999u
meas tran vbc_start find v(vbc) at=5.2u
meas tran vbc_end find v(vbc) at=14.999u
let isolation_step_mv = (vbn_isolated - vbn_before)*1e3
let vbn_droop_mv = (vbn_start - vbn_end)*1e3
meas tran clk_cells_high max v(clk_cells) from=5.01u to=14.99u
let vbc_droop_mv = (vbc_start - vbc_end)*1e3
echo "isolation_step_mv = $&isolation_step_mv"
echo "vbn_droop_mv = $&vbn_droop_mv"
echo "vbc_droop_mv = $&vbc_droop_mv"
echo "clk_cells_high_v = $&clk_cells_high"

* POWER-DOWN CURRENT
meas tran ipd_vdda avg i(vdda_dut) from=7u to=14.9u
meas tran ipd_vddd avg i(vddd_dut) from=7u to=14.9u
meas tran ipd_iref avg i(vsense) from=7u to=14.9u
let ipd_vdda_ua = -ipd_vdda*1e6
let ipd_vddd_ua = -ipd_vddd*1e6
let ipd_iref_ua = ipd_iref*1e6
let ipd_ua = ipd_vdda_ua + ipd_vddd_ua + ipd_iref_ua
echo "ipd_vdda_ua = $&ipd_vdda_ua"
echo "ipd_vddd_ua = $&ipd_vddd_ua"
echo "ipd_iref_ua = $&ipd_iref_ua"
echo "ipd_ua = $&ipd_ua"

* RECONNECTION
meas tran release_pd when v(pd)=0.9 fall=1
meas tran reconnect when v(xpower.iso)=0.9 fall=1
let reconnect_ns = (reconnect - release_pd)*1e9
meas tran vbn_before_reconnect find v(vbn) at={reconnect-1n}
meas tran vbn_mirror_before find v(vbn_m) at={reconnect-1n}
meas tran vbn_after_reconnect find v(vbn) at={reconnect+5n}
meas tran vbn_restart find v(vbn) at=15.05u
meas tran vbn_final find v(vbn) at=16.5u
let reconnect_step_mv = (vbn_after_reconnect - vbn_before_reconnect)*1e3
let mirror_offset_mv = (vbn_mirror_before - vbn_before_reconnect)*1e3
let held_error_mv = (vbn_before_reconnect - vbn_final)*1e3
let restart_error_mv = (vbn_restart - vbn_before)*1e3
echo "reconnect_ns = $&reconnect_ns"
echo "reconnect_step_mv = $&reconnect_step_mv"
echo "mirror_offset_mv = $&mirror_offset_mv"
echo "held_error_mv = $&held_error_mv"
echo "restart_error_mv = $&restart_error_mv"

* WAKE
meas tran iunit_final avg i(vmeasure) from=16.3u to=16.5u
let unit_error = abs(i(vmeasure)/iunit_final - 1)*100
meas tran wake_error_pct max unit_error from=15.2u to=16.5u
meas tran wake_last when unit_error=0.39 cross=last
let wake_ns = (wake_last - release_pd)*1e9
meas tran ready_again when v(ready)=0.9 rise=2
let ready_again_us = (ready_again - release_pd)*1e6
echo "wake_error_pct = $&wake_error_pct"
echo "wake_ns = $&wake_ns"
echo "ready_again_us = $&ready_again_us"
.endc
.end
