vinca retention: whole macro, a long power-down with the clock stopped, released into mid-scale

.param hold=1m
.param entry=200n
.param release={entry + hold + 7.5n}
.param restart={release - 107.5n}
.csparam hold_s={hold}
.csparam entry_s={entry}
.include benches/fixture.spice
.include spice/vinca_dac.spice

* SUPPLIES
vdda vdda 0 {vdd}
vload vdda_load 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* As in the wake bench, with pd held for hold (set with --at hold=...). The clock runs through the entry
* and again from 107.5 ns before the release, so that pd falls while clk is low. Code 128 is applied
* 105 ns before the release.
vclk_entry clk clk_wake pulse(0 {vdd} 0 100p 100p 4.9n 10n 40)
vclk_wake clk_wake 0 pulse(0 {vdd} {restart} 100p 100p 4.9n 10n)
vlow d_low 0 pwl(0 {vdd} 92n {vdd} 92.1n 0)
vd7 d7 0 pwl(0 {vdd} 92n {vdd} 92.1n 0 {release - 105n} 0 {release - 104.9n} {vdd})
vpd pd 0 pwl(0 0 {entry} 0 {entry + 0.1n} {vdd} {release} {vdd} {release + 0.1n} 0)
vtest test_en 0 0

* MACRO
xpins d_low d_low d_low d_low d_low d_low d_low d7 clk pd test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0
xdut d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin done
+ iref_pin outp outn vdda vddd 0 vinca_dac
xload outp outn vdda_load 0 vinca_load

* The step limit is a fiftieth of the hold, so that the static stretch takes few long steps, but at most
* 20 ms, because ngspice's smallest step is 1e-11 of the limit and the clock edges need steps of a few ps.
* The run goes on 10 ns past the 1.5 us window, because the measurement starts the window at the pd pin,
* behind its buffer.
.tran 1n {release + 1.51u} 0 {min(hold / 50, 20m)}
.control
* The truncation allowance comes from trtol of the configuration. Newton keeps the plan's reltol.
option trtol = $transient_trtol
save v(pd_pin) v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vbc) i(vdda) i(vload) i(vddd) i(viref)
run
rusage traniter tranpoints
* Fifteen digits keep the time column finer than 1 ps after holds of seconds.
set numdgt=15
set wr_singlescale
set wr_vecnames
wrdata wake.dat v(pd_pin) v(outp) v(outn) v(xdut.xcore.vbn) v(xdut.xcore.vbc) i(vdda) i(vload) i(vddd) i(viref)

* DROOP RATE
* Read between a tenth and nine tenths of the hold, away from the entry and the release. One V/s is one mV/ms.
* As in the wake bench, the later value less the earlier, so that a line that rises reads positive.
let early = entry_s + 0.1 * hold_s
let late = entry_s + 0.9 * hold_s
let held = entry_s + hold_s
meas tran vbn_early find v(xdut.xcore.vbn) at=$&early
meas tran vbn_late find v(xdut.xcore.vbn) at=$&late
meas tran vbc_early find v(xdut.xcore.vbc) at=$&early
meas tran vbc_late find v(xdut.xcore.vbc) at=$&late
meas tran vbn_held_v find v(xdut.xcore.vbn) at=$&held
meas tran vbc_held_v find v(xdut.xcore.vbc) at=$&held
let vbn_droop_mv_per_ms = (vbn_late - vbn_early) / (late - early)
let vbc_droop_mv_per_ms = (vbc_late - vbc_early) / (late - early)
let hold_ms = hold_s * 1e3
echo "vbn_droop_mv_per_ms = $&vbn_droop_mv_per_ms"
echo "vbc_droop_mv_per_ms = $&vbc_droop_mv_per_ms"
echo "vbn_before_release_v = $&vbn_held_v"
echo "vbc_before_release_v = $&vbc_held_v"
echo "hold_ms = $&hold_ms"

echo "full_scale_sample_s 9.95e-08" > wake_timing.txt
echo "zero_sample_s 1.95e-07" >> wake_timing.txt
echo "entry_s $&entry_s" >> wake_timing.txt
echo "window_s 1.5e-06" >> wake_timing.txt
echo "final_s 2e-07" >> wake_timing.txt
let powerdown_from = entry_s + 0.1 * hold_s
let powerdown_to = entry_s + 0.9 * hold_s
echo "powerdown_from_s $&powerdown_from" >> wake_timing.txt
echo "powerdown_to_s $&powerdown_to" >> wake_timing.txt
.endc
.end
