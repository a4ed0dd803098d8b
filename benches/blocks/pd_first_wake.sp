vinca_pd first wake after supply-up under pd

* PIN DRIVERS
* pd is high from supply-up, so the lines are isolated when bias-ready first rises, and it is
* released once at 5 us into code 128.
vpd_in pd_in 0 pwl(0 0 50n 0 250n {vdd} 5u {vdd} 5.0001u 0)
.include benches/blocks/pd_fixture.spice

.save v(vbn) v(vbn_m) v(ready) v(pd) v(xpower.iso) i(vmeasure)

.control
tran 0.5n 6.5u

* ISOLATION AFTER SUPPLY-UP
* The final unit current and vbn are the means of the last 200 ns, long after reconnection.
meas tran vbn_final avg v(vbn) from=6.3u to=6.5u
meas tran ready_rise when v(ready)=0.9 rise=1
meas tran isolate when v(xpower.iso)=0.9 rise=1
meas tran vbn_isolated find v(vbn) at={isolate - 1n}
meas tran vbn_mirror_isolated find v(vbn_m) at={isolate - 1n}
let ready_us = ready_rise * 1e6
let hold_error_mv = (vbn_isolated - vbn_final) * 1e3
let switch_drop_mv = (vbn_mirror_isolated - vbn_isolated) * 1e3
echo "ready_us = $&ready_us"
echo "hold_error_mv = $&hold_error_mv"
echo "switch_drop_mv = $&switch_drop_mv"

* FIRST WAKE
* 0.39% of one unit is 0.5 LSB at mid-scale, where 128 units conduct.
meas tran release when v(pd)=0.9 fall=1
meas tran reconnect when v(xpower.iso)=0.9 fall=1
let reconnect_ns = (reconnect - release) * 1e9
meas tran iunit_final avg i(vmeasure) from=6.3u to=6.5u
let unit_error = abs(i(vmeasure) / iunit_final - 1) * 100
meas tran wake_error_pct max unit_error from=5.01u to=6.5u
meas tran wake_last when unit_error=0.39 cross=last
let wake_ns = (wake_last - release) * 1e9
echo "reconnect_ns = $&reconnect_ns"
echo "wake_error_pct = $&wake_error_pct"
echo "wake_ns = $&wake_ns"
.endc
.end
