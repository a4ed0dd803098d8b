vinca_pd sequences: supply-up under pd, a short wake and pd during reconnection

* PIN DRIVERS
* pd is high from supply-up, released at 6 us for 200 ns, then released at 12 us and raised
* again after 50 ns, while the lines are still isolated, and finally released at 18 us. Each step
* leaves room for the longest bias-ready delay, about 4.1 us at ff_085C_1v98_rchigh.
vpd_in pd_in 0 pwl(0 0 50n 0 250n {vdd} 6u {vdd} 6.0001u 0 6.2u 0 6.2001u {vdd} 12u {vdd} 12.0001u 0 12.05u 0 12.0501u {vdd} 18u {vdd} 18.0001u 0)
.include benches/blocks/pd_fixture.spice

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
