Recorded runs
=============

Each figure below names the command that made it and the commit it ran on. Unless a section says otherwise, runs use the kit's sky130A models through signoff at ``reltol=1e-4`` with KLU. Since the drawn analog path, vinca_array, vinca_driver_row and vinca_bias are extracted (capacitance only) and the other cells are schematics; before it, only vinca_array was extracted. The runs of the first circuit, before the review repairs R4 to R7 and before the array was drawn, are kept at the end as history.

Sign-off run in CI
------------------

The last one, the same command on 29a32a1 (the rejection bench's iref pin figures, which no row uses, and docs), from 05:07 UTC with nothing else running: SIGNOFF PASS on all four configurations, every planted fault caught, 412 pytest passed, every figure of the four spec/values.csv equal to those of e78e284, exit 0, in 20 min 59 s wall and 100 min 39 s user plus 1 min 22 s system, 102.0 CPU-minutes against the budget of 120. The host ran each bench slower than that of e78e284: cpu_s of settle at tt_027C_1v80 290 against 220, testmode_cells 114 against 86, the model bench 69 against 57.

The one before, ``d=$(mktemp -d) && git clone . "$d/main" && cp -r ../shared "$d/" && cd "$d/main" && time bash .ci/run`` with an empty HOME on e78e284 (the model's delay at the new fit, the shared edge, crossing and pair readers of the measurements, docs), from 04:29 UTC with nothing else running: SIGNOFF PASS on all four configurations, every planted fault caught, 411 pytest passed, every figure of the four spec/values.csv equal to those of 89f2dd3 below (testmode_capture 0, input_margin_ns 2.837), exit 0, in 14 min 15 s wall and 68 min 42 s user plus 0 min 59 s system, 69.7 CPU-minutes against the budget of 120. cpu_s of settle at tt_027C_1v80 220, testmode_cells 86, the model bench 57.

The one before that, a clean-clone ``.ci/run`` of 89f2dd3 (git clone into a mktemp -d folder, ../shared copied beside it, an empty HOME, ``env -i`` with PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), from 04:02 UTC with nothing else running:

- Build: xschem netlists, the three layouts, and ``make flow``: the sequencer 58 kit cells and 859 transistors as before, vinca_dwa 147 kit cells and 1402 transistors with its outputs timed into 25 fF.
- pytest: 408 passed.
- ``signoff run`` on signoff/vinca_array.toml, signoff/vinca_driver_row.toml and signoff/vinca_bias.toml: SIGNOFF PASS each, 3, 1 and 1 planted faults caught. The array's and the mirror's figures equal 1546815's; driver_skew 8.42, 11.91 and 8.10 ps at tt, ss and ff (8.42, 11.82 and 8.07 before the driver change).
- ``signoff run signoff/vinca.toml``: SIGNOFF PASS, every row met, both planted faults caught. The new row testmode_capture: 0 wrong captures at ss_n40C_1v62, input_margin_ns 2.837, input_hold_ns 6.152. Figures that moved against 1546815: settling 2.366, 3.069 and 2.291 ns; wake 16.81, 18.15 and 16.35 ns; supply_active 2.289 mA; supply_powerdown 0.0660 uA at ff_085C_1v98 (ipd_rotation_ua 0.0158); function 0.023, 0.006 and 0.051 LSB; model_ramp 0.045 LSB (0.031 and 0.105 at ss and ff, not judged); wake_sequence 18.11 ns; dwa_setup 0.237 ns and dwa_hold 0.452 ns; the model bench's delay 0.685 ns (0.689 before). dnl, inl, model_agreement, sfdr, tone_sfdr (58.90 dBc), the flow rows, testmode_ramp, the two phase rows and dwa_rotation did not move. The ramp's error sits in its first codes, which depend on the state that the operating point leaves in the drivers (Design notes, Known behaviour). Exit 0.
- Time: 14 min 7 s wall, 68 min 4 s user and 1 min 0 s system, so 69.1 CPU-minutes against the budget of 120. cpu_s of settle 212, 101 and 100 at tt, ss and ff, wake 282, 348 and 320, the tone 339, testmode_cells 91, dwa_cells 52, the model bench 56, against 322, 173 and 165, 494, 563 and 499, 611, none, 82 and 62 in the run of 1546815. The host ran the same benches 10 to 45% faster than the hosts of the runs below, so this total is not comparable with theirs; the new bench adds about 1.5 CPU-minutes.

After this run the model's default delay (rtl/vinca_dac_model.sv) and the delay of its self-checking bench moved from 0.689 to the 0.685 ns that the model bench now fits, and ``signoff sim signoff/vinca.toml model_check --corner tt_027C_1v80`` gave 0 errors.

The one before, on a clean clone of a5a0a13 (the ramp's model comparison through the model's reference-current reader, docs), from 12:07 UTC under the same conditions with none of our runs beside it: SIGNOFF PASS on all four configurations, every fault caught, 389 pytest passed, every figure of spec/values.csv equal to 1546815's, exit 0, in 27 min 1 s wall and 129 min 8 s user plus 2 min 53 s system, 132.0 CPU-minutes, over the budget of 120. The benches ran slower still (cpu_s of the model bench 116, settle at tt 369, the tone 732, against 62, 322 and 611 in the run of 1546815). Three runs of trees that simulate the same netlists took 107.9, 125.6 and 132.0 CPU-minutes.

The same ``.ci/run`` on a clean clone of 83c993b, whose tree differs from 1546815's only in README, doc/datasheet.rst and doc/runs.rst, from 11:39 UTC under the same conditions with none of our runs beside it: SIGNOFF PASS on all four configurations, every fault caught, 389 pytest passed, every figure of the four spec/values.csv equal to 1546815's, exit 0, but 26 min 5 s wall and 122 min 48 s user plus 2 min 50 s system, 125.6 CPU-minutes, over the budget of 120. Every bench took longer than in the run of 1546815 on the same netlists (cpu_s of settle 339 and 191 against 322 and 173 at tt and ss, wake 566 and 562 against 494 and 499 at tt and ff, the tone 680 against 611, the model bench 106 against 62), so the host ran slower; the two runs of one tree differ by 17.7 CPU-minutes, and the budget holds in one and not in the other.

The run of 1546815, a clean-clone ``.ci/run`` made as below, from 11:12 UTC with nothing else running:

- Build: xschem netlists, the three layouts, and ``make flow`` (the sequencer routed and typed out as 58 kit cells and 859 transistors, vinca_dwa as 147 kit cells and 1388 transistors).
- pytest: 389 passed.
- ``signoff run`` on signoff/vinca_array.toml, signoff/vinca_driver_row.toml and signoff/vinca_bias.toml: SIGNOFF PASS each, every figure of their spec/values.csv equal to those of 8a9fb70 and 1d7ff2c, 3, 1 and 1 planted faults caught.
- ``signoff run signoff/vinca.toml``: SIGNOFF PASS, every row met, both planted faults caught (carry side by testmode_bench, pointer slip by dwa_bench). Every figure of spec/values.csv equal to 8a9fb70's except settling at ss_n40C_1v62 and ff_085C_1v98, 3.069 and 2.291 ns with the thermometer wired past vinca_dwa (3.068 and 2.288 with it). New rows: model_ramp 0.0722 LSB, model_bench 0, dwa_bench 0, dwa_routed 0, dwa_setup 0.283 ns, dwa_hold 0.459 ns, dwa_rotation 0. supply_active 2.276 mA, supply_powerdown 0.0677 uA at ff_085C_1v98 (ipd_sequencer_ua 0.0090 and ipd_rotation_ua 0.0154 in it). Exit 0.
- Time: 22 min 19 s wall, 105 min 26 s user and 2 min 30 s system, so 107.9 CPU-minutes against the 120 of the budget. settle took cpu_s 322, 173 and 165 at tt, ss and ff, wake 494, 563 and 499, the tone 611, dwa_cells 82 and the spectrum samples 31 each.

A clean-clone ``.ci/run`` of 8a9fb70, the first with vinca_dwa, the model of the whole macro and the datasheet benches, made as below (``git clone`` into a ``mktemp -d`` folder, ../shared copied beside it, an empty HOME and ``env -i`` with PATH, PDK_ROOT, PDK, FLOW_HOME and PYTHON_EXE), from 10:35 UTC with nothing else running: SIGNOFF PASS on all four configurations, every planted fault caught (3, 1, 1 and 2, the last the rotation's pointer slip by dwa_bench), 387 pytest passed, every row met, but 24 min 55 s wall and 119 min 47 s user plus 2 min 44 s system, 122.5 CPU-minutes, over the budget of 120. settle, which then kept vinca_dwa at every corner, took 345, 353 and 338 s against 186, 178 and 178 s in the CI run of 1d7ff2c. Row figures that moved from 1d7ff2c's: settling 2.382, 3.068 and 2.288 ns; supply_active 2.276 mA; supply_powerdown 0.0677 uA at ff_085C_1v98 (with ipd_rotation_ua); the new rows model_ramp 0.0722 LSB, model_bench 0, dwa_bench 0, dwa_routed 0, dwa_setup 0.283 ns, dwa_hold 0.459 ns and dwa_rotation 0. The other figures of spec/values.csv were equal. settle then wired the thermometer past vinca_dwa at ss_n40C_1v62 and ff_085C_1v98 (Integration of the rotation).

The runs before the rotation:

One whole ``.ci/run`` on a clean clone of commit 9fd5836 with ../shared beside it, an empty HOME and ``env -i`` (PATH, PDK_ROOT, PDK, HOME, RUSTUP_HOME only, so FLOW_HOME took its default), timed with ``time``, on 2026-12-26 from 06:48 UTC. No other simulation shared the machine.

- Build: xschem netlists, the three layouts, and ``make flow`` (the sequencer routed and typed out as 58 kit cells and 859 transistors).
- pytest: 262 passed.
- ``signoff run signoff/vinca_array.toml``: SIGNOFF PASS (DRC, LVS, extraction, the dnl row at three corners with 20 seeds, 3 of 3 planted faults caught).
- ``signoff run signoff/vinca_driver_row.toml``: SIGNOFF PASS (DRC, LVS, extraction, the driver_skew row at three corners, the planted fault caught by LVS).
- ``signoff run signoff/vinca_bias.toml``: SIGNOFF PASS (DRC, LVS, extraction, the unit_current row at three corners, the planted fault caught by LVS).
- ``signoff run signoff/vinca.toml``: SIGNOFF PASS, 20 of 20 rows met, the planted fault caught (carry side by testmode_bench). signoff/pending holds the make_mismatch row, which no CI check reads, and tone_harmonics, an aim and not a limit. Exit 0.
- Time: 19 min 32 s wall, 99 min 19 s user and 2 min 6 s system, so 101.4 CPU-minutes against the 120 of the budget.
- The last one, on a clean clone of 1d7ff2c (one layout plot script for the three blocks, a boundary check of every pin in the array and driver row scripts, docs), made with ``git clone`` into a ``mktemp -d`` folder with ../shared copied beside it, from 07:17 UTC under the same conditions: every figure of the four configurations' spec/values.csv equal to 9fd5836's, SIGNOFF PASS on all four, every fault caught, 262 pytest passed, 18 min 35 s wall and 96 min 54 s user plus 2 min 16 s system, 99.2 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - dnl (linearity, worst of 20 seeds)
     - 0.1923
     - 0.2290
     - 0.1709
   * - inl (linearity, worst of 20 seeds)
     - 0.1655
     - 0.1970
     - 0.1477
   * - dnl of signoff/vinca_array.toml (worst of 20 seeds, schematic mirror)
     - 0.1842
     - 0.2190
     - 0.1646
   * - driver_skew of signoff/vinca_driver_row.toml (ps)
     - 8.42
     - 11.82
     - 8.07
   * - unit_current of signoff/vinca_bias.toml (%)
     - 0.0128
     - 0.0100
     - 0.0180
   * - settling (settle_ns)
     - 2.365
     - 3.069
     - 2.291
   * - wake, wake_fast (wake_ns)
     - 16.817
     - 18.166
     - 16.375
   * - supply_active (idd_ma), row at tt only
     - 2.218
     - 2.042
     - 2.613
   * - supply_powerdown (ipd_ua), row at ff only, with the sequencer's leakage
     - 0.00189
     - 0.01246
     - 0.05230
   * - function_typical, function (ramp inl_lsb)
     - 0.0346
     - 0.0301
     - 0.0908
   * - wake_sequence (wake_ns), row at ss only
     -
     - 18.140
     -
   * - model_agreement (model error_lsb), row at tt only
     - 0.0023
     -
     -
   * - sfdr, sfdr_high (spectrum sfdr_dbc, worse of seeds 1 and 2)
     - 68.21
     -
     -
   * - testmode_bench, testmode_reset (failures, unknown_outputs)
     - 0, 0
     -
     -
   * - flow_routed, flow_setup, flow_hold (violations, worst slack of slow and fast in ns)
     - 0, 0.195, 0.156
     -
     -
   * - tone_sfdr (tone sfdr_dbc), row at tt only
     - 58.90
     -
     -
   * - testmode_ramp (errors), row at tt only
     - 0
     -
     -
   * - release_phases, testmode_phases (errors), rows at ss only
     -
     - 0, 0
     -

Figures beside the rows: model tau 0.510 ns (0.490 onto, 0.530 off) through the drawn driver row and load 400.15 ohm; sfdr 68.22 and 68.21 dBc, both with the largest spur at bin 449; flow setup slack 0.195 ns slow and 1.269 ns fast, hold 0.577 and 0.156 ns, a least low phase of 4.80 ns for seq; testmode_ramp setup margin 4.15 ns; ipd into vdda, vddd and iref 0.0002, 0.0017, 0.0000 uA at tt, 0.0002, 0.0123, 0.0000 at ss and 0.0020, 0.0502, 0.0001 at ff, of which the sequencer 0.0009, 0.0006 and 0.0090 uA; tone SFDR of the period means 59.27 dBc, h3 settled -64.11 and of the means -59.27 dBc, against the staircase's -62.88 dBc, vbn and vbc excursion 0.103 and 1.996 mV; release_phases latency 16.61 ns, testmode_phases entry and exit 15.49 and 15.70 ns; ramp dnl_lsb 0.0034, 0.0039 and 0.0097; full-scale gain error against the mirror's input, sigma over 20 seeds, 0.28%, 0.33% and 0.25%.

Each transistor run is one ngspice thread, so its wall time, read from the times of the files in its run folder, is close to its CPU time:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity, 20 seeds
     - each of the 60 runs within 5 s
     -
     -
   * - settle
     - 181 s
     - 189 s
     - 174 s
   * - ramp
     - 437 s
     - 482 s
     - 377 s
   * - wake (macro, then the sequencer's leakage)
     - 485 s
     - 563 s
     - 483 s
   * - wake_sequence
     -
     - 735 s
     -
   * - testmode_ramp
     - 486 s
     -
     -
   * - tone
     - 614 s
     -
     -
   * - release_phases, testmode_phases
     -
     - 62 s, 114 s
     -
   * - model, spectrum (two samples), testmode, flow
     - 77 s, 7 s, under 1 s, 51 s
     -
     -

The run before it, on a clean clone of 74c202e under the same conditions from 05:35 UTC, passed every configuration with the same figures except those of the benches changed since (wake with the sequencer in the run: wake_ns 16.817, 18.159 and 16.406 ns, ipd_ua 0.00188, 0.01242 and 0.05230 uA; ramp at the 1 ns step limit: inl_lsb 0.0346, 0.0313 and 0.0908; the tone on the 302-update record: 61.40 dBc; testmode_ramp at trtol 20: margin 4.11 ns), but took 22 min 23 s wall and 120 min 39 s user plus 2 min 24 s system, 123.1 CPU-minutes, over the budget (The drawn analog path, CPU of the drawn path).

Sign-off runs in CI of the first drawn array
--------------------------------------------


One whole ``.ci/run`` on a clean clone of commit bcf8ea7 with ../shared beside it, an empty HOME and ``env -i`` (PATH, PDK_ROOT, PDK, HOME, RUSTUP_HOME only, so FLOW_HOME took its default), timed with ``time``, on 2026-12-25 from 23:05 UTC. No other simulation shared the machine.

- Build: xschem netlists, the array layout, and ``make flow`` (the sequencer routed and typed out as 58 kit cells and 859 transistors).
- pytest: 214 passed.
- ``signoff run signoff/vinca_array.toml``: SIGNOFF PASS (DRC, LVS, extraction, the dnl row at three corners with 20 seeds, the layout fault caught by LVS).
- ``signoff run signoff/vinca.toml``: SIGNOFF PASS, 17 of 17 rows met, the three planted faults caught (transposed drain by dnl, last row dropped by sfdr at 43.0 dBc, carry side by testmode_bench). signoff/pending holds only the make_mismatch row, which no CI check reads. Exit 0.
- Time: 21 min 4 s wall, 113 min 58 s user and 2 min 21 s system, so 116.3 CPU-minutes against the 120 of the budget. The spec check took 1092 s and the fault reruns 69 s.
- The same ``.ci/run`` on a clean clone of 900e55a (the docs and one shared file reader of the measurements changed since), from 23:31 UTC, gave every figure of report.json and spec/values.csv equal to bcf8ea7's, both SIGNOFF PASS, in 20 min 14 s wall and 110 min 32 s user plus 2 min 17 s system, 112.8 CPU-minutes.
- The last one, on a clean clone of 7e21fca (switch-gate sources of the DC decks in one include, one block bench removed), from 23:57 UTC with nothing else on the machine: every figure equal again, both SIGNOFF PASS, spec check 1168 s, faults 71 s, 22 min 8 s wall and 115 min 39 s user plus 2 min 15 s system, 117.9 CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - dnl (linearity, worst of 20 seeds)
     - 0.2037
     - 0.2414
     - 0.1835
   * - inl (linearity, worst of 20 seeds)
     - 0.1927
     - 0.2299
     - 0.1709
   * - settling (settle_ns)
     - 2.241
     - 3.083
     - 2.108
   * - wake, wake_fast (wake_ns), with the routed sequencer
     - 6.327
     - 7.415
     - 5.627
   * - supply_active (idd_ma), row at tt only
     - 1.928
     - 1.801
     - 2.262
   * - supply_powerdown (ipd_ua), row at ff only, with the routed sequencer
     - 0.0059
     - 0.0052
     - 0.0332
   * - function_typical, function (ramp inl_lsb)
     - 0.1099
     - 0.0501
     - 0.1964
   * - wake_sequence (wake_ns), row at ss only
     -
     - 7.455
     -
   * - model_agreement (model error_lsb), row at tt only
     - 0.0023
     -
     -
   * - sfdr, sfdr_high (spectrum sfdr_dbc, worse of seeds 1 and 2)
     - 68.23
     -
     -
   * - testmode_bench, testmode_reset (failures, unknown_outputs)
     - 0, 0
     -
     -
   * - flow_routed, flow_setup, flow_hold (violations, worst slack of slow and fast in ns)
     - 0, 0.195, 0.156
     -
     -
   * - testmode_ramp (errors), row at tt only
     - 0
     -
     -

Figures beside the rows: model tau 0.473 ns (0.434 onto, 0.512 off) and load 400.15 ohm; sfdr 68.24 and 68.23 dBc, both with the largest spur at bin 449; flow setup slack 0.195 ns slow and 1.269 ns fast, hold 0.577 and 0.156 ns, a least low phase of 4.80 ns for seq, so 104.1 MHz at 50% duty or 51.95% duty at 100 MHz; testmode_ramp setup margin 4.37 ns; ipd into vdda, vddd and iref 0.0002, 0.0057, 0.0000 uA at tt, 0.0002, 0.0051, 0.0000 at ss and 0.0020, 0.0311, 0.0001 at ff; glitch_pvs -0.147, -0.324 and -0.143 pV s.

Each transistor run is one ngspice thread, so its wall time, read from the times of the files in its run folder, is close to its CPU time. The runs that take vinca_core, with seq tied, cost what they cost before the sequencer was added; the wake bench, which takes vinca_dac with the routed sequencer, costs about half as much again:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity, 20 seeds
     - all 60 runs within 25 s
     -
     -
   * - settle (vinca_core)
     - 178 s
     - 166 s
     - 171 s
   * - ramp (vinca_core)
     - 487 s
     - 453 s
     - 489 s
   * - wake (vinca_dac)
     - 976 s
     - 986 s
     - 982 s
   * - wake_sequence (vinca_core)
     -
     - 832 s
     -
   * - testmode_ramp
     - 589 s
     -
     -
   * - model, spectrum (two samples), testmode, flow
     - 78 s, 6 s, under 1 s, 55 s
     -
     -

The wakes are now the critical path. The commit before, 78a4e06, had every whole-macro bench take vinca_dac with the routed sequencer. Its clean-clone CI run (same conditions, from 22:22 UTC, while a flow run and a noise run of a few minutes shared the machine) passed with the same row figures except those that follow, but took 29 min 20 s wall and 136 min 17 s user plus 2 min 18 s system, 138.6 CPU-minutes, over the budget: ramp 736, 684 and 780 s, settle 228, 231 and 236 s, wake_sequence 1298 s, testmode_ramp 638 s. With the sequencer in place of the tie cells the ramp's INL at tt_027C_1v80 was 0.0216 LSB (ss 0.0974, ff 0.1744) and wake_sequence 7.339 ns, since the ramp's start-up error depends on the operating point of the whole macro (Design notes, Known behaviour); settle_ns moved by less than 0.003 ns.

The drawn analog path
---------------------

Runs of the redrawn array, the drawn driver row and the drawn bias mirror, on the netlists of commit f226bcc (the array at the driver row's 9.1 um pitch), each started by hand as ``signoff sim`` or ``signoff run`` on 2026-12-26 while four to eight other runs shared the eight cores. In the whole-macro benches vinca_array, vinca_driver_row and vinca_bias are extracted (capacitance only), and vinca_pd, vinca_decoder and the loads are schematics.

Drawn blocks
~~~~~~~~~~~~

.. list-table::
   :header-rows: 1

   * - Check or figure
     - vinca_array
     - vinca_driver_row
     - vinca_bias
   * - Run
     - ``signoff run signoff/vinca_array.toml -j 2`` and ``make coupling``
     - ``signoff run signoff/vinca_driver_row.toml -j 1``
     - ``signoff run signoff/vinca_bias.toml``
   * - Result
     - SIGNOFF PASS
     - SIGNOFF PASS
     - SIGNOFF PASS
   * - Size and area_um2
     - 109.2 x 157.8 um, 17271 um2
     - 111.40 x 67.08 um, 7472.7 um2
     - 23.20 x 32.60 um, 761.67 um2
   * - DRC (KLayout and Magic), LVS (netgen)
     - 0 errors, match
     - 0 errors, match
     - 0 errors, match
   * - Extracted wiring
     - 2550 fF in 775 capacitors
     - 4724 capacitors
     - 29 capacitors
   * - Row of the block alone, tt, ss, ff
     - dnl, 20 seeds: as in the CI run
     - driver_skew: 8.42, 11.82, 8.07 ps
     - unit_current: 0.0128, 0.0100, 0.0180 %
   * - Planted faults
     - 3 of 3 caught
     - 1 of 1 caught (LVS)
     - 1 of 1 caught (LVS)
   * - Time
     - 106.5 s wall, 156.7 s user and 47.8 s system
     - 3 min 5 s wall, 2 min 58 s user
     - 13 s wall, 10 s user

``make layout`` prints, for the array, 0 antenna violations, a worst difference between unit sources of 0.0074 mV at typical and 0.0103 mV at high sheet resistance (the closed-form bound, with exactly the two labelled metal4 bars held at 0 V), and the error that the drop leaves in each cell, at most 3.5e-5 LSB. Each unary cell has its centroid at the array centre and mean second moments of 122.40 um2 in x and 982.60 um2 in y. ``make coupling`` gives 6.58 fF from the common nodes into vbn and 18.51 fF into vbc, none from the switch gates, the outputs or other nets, 33.57 fF between vbn and vbc, and 351.6 fF and 79.3 fF from vbn and vbc to vss.

At the first try of the 9.1 um pitch, DRC and LVS of the array failed, since a tap column of the ring crossed pair t4 (Design notes, Drawn array); the figures above are from the layout after the fix.

Ramp INL, extracted against schematic
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vinca.toml ramp --corner C``, and the same with ``--schematic``, once at each corner (R8):

.. list-table::
   :header-rows: 1

   * - ramp inl_lsb
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - Drawn blocks extracted
     - 0.0343
     - 0.0307
     - 0.0908
   * - Every block a schematic
     - 0.0269
     - 0.0039
     - 0.0491
   * - Difference (aim 0.05)
     - 0.0074
     - 0.0268
     - 0.0417
   * - First drawn array, extracted, others schematic (CI of bcf8ea7)
     - 0.1099
     - 0.0501
     - 0.1964
   * - Ramp dnl_lsb, extracted
     - 0.0034
     - 0.0034
     - 0.0097
   * - Full scale, extracted
     - 0.981 mA
     - 0.951 mA
     - 0.988 mA
   * - CPU, extracted and schematic
     - 9 min 10 s, 6 min 40 s
     - 8 min 42 s, 6 min 15 s
     - 9 min 34 s, 6 min 32 s

The aim is met at every corner at the first attempt on the redrawn array.

Which coupling carried the kick
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Copies of the ff_085C_1v98 ramp deck as signoff assembles it, cut to 600 ns with the data held at code 0, run by hand with ngspice on one thread, on the first drawn array (the netlists of 23b6f2f, only the array extracted) and on the redrawn one (f226bcc, array, driver row and mirror extracted). Each case removes one class of capacitor from a copy of the extracted array. Every driver is started from the same latched code (128, so t1 to t4 on outp) by ``.ic`` on its latch and outputs, and the first edge steers to code 0. The kick is the extreme within 5 ns of the first edge; the figures at the first sample (59.5 ns) are against 550 ns, with 1 LSB = 1.569 mV.

.. list-table::
   :header-rows: 1

   * - Case
     - Array
     - Removed
     - vbn kick
     - vbc kick
     - vbn at 59.5 ns
     - outn at 59.5 ns
   * - As extracted
     - first
     - none
     - -0.378 mV
     - -3.65 mV
     - -0.229 mV
     - 0.246 LSB
   * - Common to vbn and vbc
     - first
     - 177.6 fF
     - -0.104 mV
     - -2.90 mV
     - -0.066 mV
     - 0.069 LSB
   * - Common to common
     - first
     - 260.2 fF
     - -0.378 mV
     - -3.63 mV
     - -0.229 mV
     - 0.246 LSB
   * - Everything into vbn and vbc but vss
     - first
     - 216.1 fF
     - -0.103 mV
     - -3.08 mV
     - -0.066 mV
     - 0.069 LSB
   * - Schematic array
     - first
     -
     - -0.118 mV
     - -3.43 mV
     - -0.067 mV
     - 0.073 LSB
   * - As extracted
     - redrawn
     - none
     - -0.124 mV
     - -3.23 mV
     - -0.084 mV
     - 0.093 LSB
   * - Common to vbn and vbc
     - redrawn
     - 25.1 fF
     - -0.100 mV
     - -2.81 mV
     - -0.066 mV
     - 0.073 LSB
   * - Common to common
     - redrawn
     - 237.0 fF
     - -0.124 mV
     - -3.24 mV
     - -0.084 mV
     - 0.093 LSB
   * - Everything into vbn and vbc but vss
     - redrawn
     - 58.7 fF
     - -0.097 mV
     - -3.00 mV
     - -0.066 mV
     - 0.073 LSB
   * - Schematic array
     - redrawn
     -
     - -0.131 mV
     - -3.84 mV
     - -0.066 mV
     - 0.069 LSB

Neither netlist has a capacitor between a switch gate or an output and vbn or vbc, so those cases equal the first. On the first array the coupling between the common nodes and the bias lines, mostly the 147 fF into vbn, carried the kick; the coupling between common nodes played no part. On the redrawn array that coupling is 25 fF and leaves 0.02 LSB over the schematic. The rest, about 0.07 LSB, is the same on both arrays and on the schematic and follows the net shift of the common nodes: as outn falls from 1.806 V to 1.631 V, common_t1 moves by -19 mV, and vbn returns with a time constant of about 100 ns. With every driver started on outp (code 255, then 0) the common nodes end where they started, and nothing is left at 59.5 ns on either array. The gate capacitances of the extracted source and cascode devices equal the schematic's within 0.2%, and their junctions are smaller.

The same decks with the operating point that ngspice finds, which latches the drivers at random and some of them metastable, gave 0.354 LSB on the first array and 0.171 LSB on the redrawn one as extracted, and the start state moved when capacitors were removed (Design notes, Known behaviour). These runs took about 36 CPU-minutes in all, 66 to 113 CPU-s each.

Threshold gradients
~~~~~~~~~~~~~~~~~~~

``make gradient`` (array_gradient at tt_027C_1v80, schematic array, 21 s wall, 17.5 CPU-s), with a threshold shift of 2 mV at the array edge in each shape (R10):

.. list-table::
   :header-rows: 1

   * - Gradient
     - DNL
     - INL
   * - none
     - 0.00025 LSB
     - 0.00023 LSB
   * - linear in x
     - 0.00075 LSB
     - 0.00067 LSB
   * - linear in y
     - 0.00219 LSB
     - 0.00159 LSB
   * - quadratic in x, in y, and in both
     - 0.0190 LSB
     - 0.0159 LSB

In every cell the mean of x2 and the mean of y2 are the same fraction of their values at the edge, so the three quadratic cases give the same figures.

Spectrum on transistors
~~~~~~~~~~~~~~~~~~~~~~~

The tone bench plays a coherent tone on the whole macro after a lead-in of 48 updates, and an exact 8-bit staircase on the same record gives its own harmonics, in the last rows. The record is 256 updates and 3 cycles (1.172 MHz) since the CPU changes above. ``signoff sim signoff/vinca.toml tone --corner C`` at each corner, tone_10mhz (25 cycles, 9.766 MHz) at tt_027C_1v80, and tone with ``--schematic`` at tt_027C_1v80, on the netlists of c9dc017, four runs at once:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, extracted
     - ss, extracted
     - ff, extracted
     - tt, every block a schematic
     - 9.766 MHz, tt, extracted
   * - SFDR, settled levels (sfdr_settled_dbc)
     - 58.90 dBc
     - 58.90 dBc
     - 58.91 dBc
     - 58.90 dBc
     - 58.89 dBc
   * - SFDR, update-period means (sfdr_mean_dbc)
     - 59.27 dBc
     - 59.70 dBc
     - 59.96 dBc
     - 61.29 dBc
     - 55.55 dBc
   * - h2 and h3, settled levels
     - -84.25, -64.11 dBc
     - -84.24, -63.75 dBc
     - -84.25, -64.50 dBc
     - -84.26, -63.82 dBc
     - -131.6, -64.16 dBc
   * - h2 and h3, period means
     - -84.43, -59.27 dBc
     - -83.11, -59.70 dBc
     - -99.61, -59.96 dBc
     - -79.88, -62.36 dBc
     - -69.98, -55.55 dBc
   * - h2_excess_db, h3_excess_db
     - 0.17, 3.60 dB
     - 1.14, 3.18 dB
     - 15.35, 2.92 dB
     - 4.38, 0.95 dB
     - (no staircase h2), 7.29 dB
   * - Excursion of vbn and vbc
     - 0.103, 2.00 mV
     - 0.057, 1.22 mV
     - 0.149, 1.81 mV
     - 0.090, 2.45 mV
     - 0.101, 4.24 mV
   * - CPU (cpu_s)
     - 642 s
     - 609 s
     - 658 s
     - 539 s
     - 658 s
   * - Exact staircase: SFDR, h2, h3
     - 58.90 dBc, -84.25, -62.88 dBc
     - the same
     - the same
     - the same
     - 58.89 dBc, none, -62.85 dBc

On this record the staircase's own third harmonic, -62.88 dBc, sets the SFDR of the settled levels at every corner, so the tone_sfdr row (50 dBc) is met with 58.90 dBc, the figure of an exact converter. The settled h2 equals the staircase's within 0.01 dB and the settled h3 lies within 1.3 dB of it. The period means, which hold the switching transients, carry 2.9 to 3.6 dB more h3 than the staircase on the extracted blocks and 0.5 dB more on the schematic, where the means' h2 is 4.4 dB over instead. At ff_085C_1v98 the means' h2 lies 15 dB under the staircase's, where the analog h2 cancels the quantisation h2. The aim of every harmonic within 0.5 dB of the staircase's is therefore missed, by the period means' h3 at every corner (signoff/pending). At 9.766 MHz the period means' h3 sets the SFDR, 55.55 dBc, over the specification's 50 dBc; an exact staircase has no h2 with 25 cycles, so h2_excess_db has no meaning there.

The first record, 302 updates and 3 cycles (0.993 MHz), on the netlists of f226bcc: ``signoff sim signoff/vinca.toml tone --corner tt_027C_1v80``, the same with ``--schematic``, and ``make tone``'s two commands run at once (11 min 54 s and 11 min 21 s wall). An exact staircase gives 61.40 dBc, h2 -85.69 and h3 -73.84 dBc on that record.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, extracted
     - ss, extracted
     - ff, extracted
     - tt, every block a schematic
     - 10.26 MHz, tt, extracted
   * - SFDR settled, period means
     - 61.40, 62.53 dBc
     - 61.40, 62.82 dBc
     - 61.40, 62.68 dBc
     - 61.40, 61.60 dBc
     - 61.40, 58.27 dBc
   * - h2 and h3 settled
     - -85.68, -77.81 dBc
     - -85.67, -76.76 dBc
     - -85.69, -78.51 dBc
     - -85.69, -76.90 dBc
     - -85.73, -79.78 dBc
   * - h2 and h3 of the period means
     - -87.81, -65.84 dBc
     - -81.68, -66.11 dBc
     - -91.43, -67.35 dBc
     - -81.98, -72.81 dBc
     - -78.57, -58.27 dBc
   * - h2_excess_db, h3_excess_db
     - 2.12, 8.00 dB
     - 4.01, 7.73 dB
     - 5.74, 6.49 dB
     - 3.72, 3.06 dB
     - 7.12, 15.57 dB
   * - Excursion of vbn and vbc
     - 0.103, 1.986 mV
     - 0.056, 1.19 mV
     - 0.143, 1.70 mV
     - 0.089, 2.340 mV
     - 0.107, 4.29 mV
   * - CPU (cpu_s)
     - 720 s
     - 659 s
     - 705 s
     - 529 s
     - 672 s

The same bench on the first drawn array (netlists of a3c708d, the other blocks schematics) gave 62.65 dBc from the settled levels, 63.75 dBc from the period means and a settled h3 of -75.07 dBc. The bias lines move far less than on the first drawn array, where the review measured 0.25 mV of vbn on a 0.98 MHz tone.

Clock gates in any phase
~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vinca.toml release_phases --corner ss_n40C_1v62`` and ``testmode_phases`` at the same corner (the rows' own), then both at tt_027C_1v80 and ff_085C_1v98 with ``-j 2`` (R13). Each bench runs vinca_pd, vinca_decoder and the drivers as schematics, and testmode_phases the routed sequencer too. release_phases releases pd at five phases of clk and checks every gated clock edge, the codes of the first three captures and every driver latch; testmode_phases raises and drops test_en at five phases and checks the sequencer's clock edges, the codes on entry and exit and the latches.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - release_phases errors
     - 0
     - 0
     - 0
   * - Longest delay from the release to the first gated edge (latency_ns)
     - 12.89 ns
     - 16.61 ns
     - 12.81 ns
   * - testmode_phases errors
     - 0
     - 0
     - 0
   * - Longest entry and exit delay (entry_latency_ns, exit_latency_ns)
     - 15.23, 15.44 ns
     - 15.49, 15.70 ns
     - 15.16, 15.36 ns
   * - CPU
     - 2 min 4 s and 3 min 0 s for the two corners of each
     - 1 min 9 s and 2 min 0 s
     -

The gate opens only after a falling edge of clk, so the first gated edge comes one to two periods after the release, and the wake bench's wake_ns grows by about that: 16.11 ns at tt_027C_1v80 against 6.33 ns with the static gate (CI of bcf8ea7). The specification allows 200 ns.


Noise, model spectrum and datasheet plots
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On 9fd5836, after its CI run: ``make noise`` (9 s wall, 14 s user and 5 s system for the three corners) gave the output-noise densities at 1 MHz of 7.19, 7.54 and 6.69 nV/rtHz at code 128 and 40.8, 39.2 and 37.1 nV/rtHz at code 255 (tt, ss, ff), 46.6, 47.2 and 44.5 uV rms from 1 kHz to 50 MHz at code 128, and a full-scale sine SNR of 71.6, 72.3 and 71.3 dB; ``make spectrum`` (11 s wall) gave the model's 68.22 and 68.21 dBc at the sfdr row's seeds 1 and 2; ``make datasheet-plots DATASHEET_RUN=`` the run folder of the CI run drew the linearity, settling, wake, power-down and noise plots, with matplotlib 3.11.2 installed from PyPI for them.

CPU of the drawn path
~~~~~~~~~~~~~~~~~~~~~

Each bench below ran alone as ``signoff sim signoff/vinca.toml BENCH --corner C`` on f226bcc while other runs shared the machine; user CPU of the whole command:

.. list-table::
   :header-rows: 1

   * - Bench, corner
     - CPU
     - Against the CI of 7e21fca
   * - ramp, tt, ss, ff
     - 9 min 10 s, 8 min 42 s, 9 min 34 s
     - 487, 453, 489 s
   * - settle, tt
     - 2 min 58 s
     - 178 s
   * - wake, tt (wake_trtol 50)
     - 12 min 31 s
     - 976 s (trtol 20)
   * - wake_sequence, ss (wake_trtol 50)
     - 12 min 28 s
     - 832 s (trtol 20)
   * - testmode_ramp, tt
     - 10 min 47 s
     - 589 s
   * - tone, tt
     - 12 min 4 s
     - new
   * - release_phases and testmode_phases, ss
     - 1 min 6 s and 1 min 56 s
     - new
   * - signoff/vinca_driver_row.toml and signoff/vinca_bias.toml
     - 2 min 58 s and 10 s
     - new

With every block extracted the whole CI run came to an estimated 127 CPU-minutes, over the budget of 120. The levers tried, each a single ``signoff sim`` at tt_027C_1v80 unless named, while two to seven other runs shared the machine (Design notes, Simulation time):

.. list-table::
   :header-rows: 1

   * - Change
     - Bench
     - CPU
     - Figures
   * - none (reference)
     - wake
     - 12 min 31 s
     - wake_ns 16.114, ipd_ua 0.00188
   * - wake_trtol 100
     - wake
     - 11 min 9 s
     - wake_ns 16.064, ipd_ua -0.0210 (dropped)
   * - wake_trtol 70, tt and ff
     - wake
     - 11 min 13 s, 11 min 2 s
     - wake_ns 16.928 and 16.116, ipd_ua 0.0371 and 0.0347 (dropped)
   * - none (reference)
     - wake_sequence, ss
     - 12 min 28 s
     - wake_ns 17.484, ipd_ua 0.00867
   * - wake_trtol 100
     - wake_sequence, ss
     - 10 min 16 s
     - wake_ns 17.954, ipd_ua 0.0311 (dropped)
   * - every clock source ramping over 1 ns
     - wake
     - 10 min 17 s
     - wake_ns 16.816, ipd_ua 0.0719 (dropped)
   * - clock after the release ramping over 1 ns (kept)
     - wake
     - 10 min 32 s
     - wake_ns 16.817, ipd_ua 0.00188
   * - and the clock of the entry too
     - wake
     - 10 min 51 s
     - wake_ns 16.812, ipd_ua 0.00171 (no gain, dropped)
   * - clock after the release ramping over 1 ns (kept)
     - wake_sequence, ss
     - 11 min 46 s
     - wake_ns 18.140, ipd_ua 0.00867
   * - and the clocks of the supply ramp and the short wake too
     - wake_sequence, ss
     - 11 min 47 s
     - wake_ns 18.151, ipd_ua 0.00861 (no gain, dropped)
   * - none (reference)
     - ramp
     - 9 min 10 s
     - inl_lsb 0.03433, dnl_lsb 0.00338
   * - clock and data sources ramping over 1 ns (kept)
     - ramp
     - 7 min 4 s
     - inl_lsb 0.03464, dnl_lsb 0.00343
   * - and a step limit of 2 ns in place of 1 ns (kept)
     - ramp
     - 6 min 43 s
     - inl_lsb 0.03461, dnl_lsb 0.00339
   * - clock and data sources ramping over 1 ns
     - tone
     - 9 min 42 s
     - sfdr 61.398 dBc settled, 62.554 dBc period means; period means' h2 -80.20 and h3 -67.81 dBc against -87.81 and -65.84 (dropped)
   * - none (reference)
     - testmode_ramp
     - 10 min 47 s
     - errors 0, setup_margin_ns 4.114
   * - clock and reset sources ramping over 1 ns
     - testmode_ramp
     - 12 min 41 s
     - errors 0, setup_margin_ns 4.013 (slower, dropped)
   * - testmode_trtol 50 in place of 20, tt and ss (kept)
     - testmode_ramp
     - 9 min 8 s, 10 min 2 s
     - errors 0 and 0, setup_margin_ns 4.151 and 3.654

The pin buffers sharpen a 1 ns source ramp to their own edge, so the macro sees the same pin edges about 0.45 ns later. The wake moves by 0.7 ns and the ramp's INL by 0.0003 LSB. The tone keeps 100 ps ramps, since its period means, which integrate the switching transients, moved by several dB with the slower sources: at that level they hold the timing of the bench's edges as well as the macro's transients. Every looser truncation allowance of the wake benches moved ipd_ua by tens of nA, so wake_trtol stays 50.

The clean-clone CI run of 74c202e, with the ramp and wake changes kept above, passed every configuration (SIGNOFF PASS on all four, every fault caught) but took 22 min 23 s wall and 120 min 39 s user plus 2 min 24 s system, 123.1 CPU-minutes, over the budget (Sign-off run in CI). Eight runs at once each took 10 to 20% longer than the same run beside two or three others (wake 732, 850 and 748 s, wake_sequence 769 s, tone 748 s, testmode_ramp 650 s, ramp 497, 535 and 433 s, settle 196, 187 and 188 s). Three more changes followed:

- The wake bench runs the macro without the sequencer, which power-down holds in reset with its clock gated since R13, and adds the leakage of the routed sequencer in that state from a 200 ns run of its own, as the command ``python3 -m measure.wake``. At the three corners it took 9 min 8 s, 10 min 24 s and 9 min 7 s (tt, ss, ff), with wake_ns 16.817, 18.166 and 16.375 ns and ipd_ua 0.001889, 0.012461 and 0.052298 uA, of which the sequencer 0.00089, 0.00064 and 0.00899 uA. With the sequencer in the run, CI of 74c202e gave ipd_ua 0.001885, 0.012416 and 0.052297 uA.
- testmode_ramp takes testmode_trtol 50, and the ramp a step limit of 2 ns (table above).
- The tone record is 256 updates and 3 cycles (1.172 MHz), and the 10 MHz run 25 cycles (9.766 MHz), against 302 updates before.

First drawn array
-----------------

The array as first drawn, before the review of the complete macro. ``signoff run signoff/vinca_array.toml`` on commit 46a1f2b, and on 16340fb once its row held all three corners:

.. list-table::
   :header-rows: 1

   * - Check or figure
     - Result
   * - DRC, KLayout and Magic
     - 0 errors
   * - LVS, netgen
     - match, 672 devices, 29 ports
   * - vinca_array.area_um2
     - 7717.1 um2
   * - Extracted wiring capacitance, whole cell
     - 1201.6 fF
   * - outp, outn
     - 42.2 fF, 43.8 fF
   * - Largest common node (common_t4), of which coupling
     - 118 fF, 64 fF
   * - Smallest common node (common_b0)
     - 21.5 fF
   * - dnl row, 20 seeds, extracted (16340fb)
     - tt 0.2035, ss 0.2407, ff 0.1834 LSB
   * - Run time of the row, three corners (16340fb)
     - 1 min 33 s wall, 2 min 15 s user and 29 s system

``make layout`` prints the vss check (DR 5). It takes the sheet resistances of the kit's Magic technology file (metal1 0.125 and metal4 0.047 ohm/sq, via1 4.5 ohm, via2 and via3 3.41 ohm at typical; 0.145, 0.056, 15 and 8 at the high-resistance end), builds the grid of the drawn rails, straps and vias, and sinks each unit's share of 1 mA. The worst difference between two unit sources is 0.0247 mV at typical and 0.0317 mV at high resistance, against the plan's 0.15 mV, and the highest source sits 0.042 and 0.066 mV above the pins. A separate NumPy solve of the same network gave 0.03169 mV.

Linearity without mismatch, from the linearity bench on the schematic and on the extracted array, run during the layout work (commits de7fb9c to 46a1f2b). The two agree to the digits shown, so the drawn wiring adds no linearity error that capacitance-only extraction can show:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - dnl_lsb, schematic and extracted
     - 0.000278
     - 0.000361
     - 0.000367
   * - inl_lsb, schematic and extracted
     - 0.000256
     - 0.000320
     - 0.000337

The first switch-pair geometry gave settle 3.499 ns at ss_n40C_1v62 on the extracted array. With strips of minimum contacted width (ea7daa5) it gave 3.021 ns, against 3.006 ns on the schematic.

CPU time
--------

R4 asked that the whole ``.ci/run`` take at most 120 CPU-minutes and 30 minutes on eight cores, with no bench losing a corner, sample, stimulus or measurement. Each bench below ran alone as ``signoff sim -j 1`` on the schematic while other simulations shared the machine, before (7d01f0e) and after (9d8610a) the changes: the clock rests low through the static middle of each power-down, the power-down benches take a 100 ns step limit, settle takes 200 ps, and the truncation allowance comes from the configuration (trtol 20, and 1000 for the ramp, which reads only settled levels). Figures are user CPU-minutes.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - settle
     - 4.62 to 2.38
     - 4.21 to 2.45
     - 4.32 to 2.57
   * - ramp
     - 32.08 to 6.37
     - 30.04 to 5.87
     - 30.15 to 6.46
   * - wake
     - 37.06 to 9.13
     - 32.48 to 10.42
     - 34.60 to 9.32
   * - wake_sequence
     -
     - 55.69 to 11.91
     -

The signoff benches of CI went from about 265 to 67 CPU-minutes. The figures moved as follows (before, after):

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - settle_ns
     - 2.214, 2.233
     - 3.006, 3.064
     - 2.110, 2.116
   * - idd_ma
     - 1.938, 1.941
     -
     -
   * - ramp inl_lsb
     - 0.0202, 0.0241
     - 0.0137, 0.0137
     - 0.0327, 0.0409
   * - wake_ns
     - 6.23, 6.18
     - 7.33, 7.30
     - 5.65, 5.61
   * - wake_sequence wake_ns
     -
     - 7.34, 7.26
     -

The ramp's INL moved with the longer driver keepers of R5, not with the tolerance: the same ramp at ff_085C_1v98 with the default trtol of 7 gives 0.040847 LSB. Two levers that we tried and dropped: ``bypass=1`` moved the ramp's INL by 0.44 to 0.50 LSB, and a looser ``chgtol`` moved wake_ns by about 1 ns.

Convergence of the truncation allowance
---------------------------------------

``make converge`` on commit 9d8610a, on the schematic array (the drawn array was not yet merged there), repeats each loosened bench with ngspice's default trtol of 7, and settle also at reltol 1e-5:

.. list-table::
   :header-rows: 1

   * - Figure
     - As in CI
     - trtol 7
     - Difference
   * - settle_ns, ss_n40C_1v62
     - 3.0635
     - 3.0244 (and 3.0212 at reltol 1e-5)
     - 0.04 ns
   * - ramp inl_lsb, ss_n40C_1v62
     - 0.013695
     - 0.013755
     - 0.00006 LSB
   * - ramp inl_lsb, ff_085C_1v98
     - 0.040866
     - 0.040847
     - 0.00002 LSB
   * - wake_ns, ss_n40C_1v62
     - 7.3034
     - 7.3054
     - 0.002 ns
   * - wake_ns, ff_085C_1v98
     - 5.6086
     - 5.5848
     - 0.024 ns
   * - ipd_ua, ff_085C_1v98
     - 0.0232
     - 0.0240
     - 0.0008 uA
   * - wake_sequence wake_ns, ss_n40C_1v62
     - 7.2566
     - 7.3543
     - 0.098 ns

Every difference is small against the margin of its row (settle 5 ns, ramp 1 LSB, wake 200 ns, ipd 5 uA).

Power-down current
------------------

R5: ipd_vddd_ua, the part of the power-down current that was state-dependent, before the keepers were lengthened and M9 was added, and after. The runs on 7d01f0e and 9d8610a are on the schematic array; those on b1d338b and b448ed9 are on the extracted array. ``make branches`` lists every device current of the macro in power-down, largest first; on the present design the largest single branch is 0.20, 0.18 and 0.38 nA at tt, ss and ff.

.. list-table::
   :header-rows: 1

   * - Run
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - wake, before (7d01f0e)
     - 0.0028 uA
     - 0.4334 uA
     - 0.0208 uA
   * - wake, after (9d8610a)
     - 0.0046 uA
     - 0.0043 uA
     - 0.0212 uA
   * - wake, present design (b1d338b)
     -
     - 0.0043 uA
     - 0.0212 uA
   * - wake_sequence, before (7d01f0e)
     - 0.145 uA
     - 0.602 uA
     - 0.138 uA
   * - wake_sequence, after (9d8610a)
     - 0.0017 uA
     - 0.0016 uA
     - 0.0181 uA
   * - wake_sequence, present design (b1d338b)
     - 0.0017 uA
     - 0.0057 uA
     - 0.0181 uA
   * - vddd_branches, sum of the listed currents (9d8610a)
     - 0.0049 uA
     - 0.0043 uA
     - 0.0229 uA
   * - vddd_branches, present design (``make branches``, b448ed9)
     - 0.0049 uA
     - 0.0043 uA
     - 0.0229 uA

The whole ipd_ua of the wake bench, which the supply_powerdown row holds at ff_085C_1v98, is 0.0232 uA there (``signoff sim signoff/vinca.toml wake --corner ss_n40C_1v62,ff_085C_1v98`` on b1d338b), with 0.0020 uA into vdda and 0.00005 uA into iref.

Supplies rising under pd
------------------------

R6: ``signoff sim signoff/vinca.toml wake_sequence --corner tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 -j 3``, the command of ``make wake-supply``, on the design and benches of commit b1d338b (16.1 minutes wall, 46.0 CPU-minutes user). The bench ramps every supply over 1 us with pd high, releases pd at 6.0075 us for 200 ns, so that bias-ready is cleared and pd returns before it is set again, holds pd for 10 us and releases it into code 128. The measurement counts the edges of ready and iso in each event.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - ready and iso edges, supply-up
     - 1 rise each
     - 1 rise each
     - 1 rise each
   * - ready and iso edges, short wake
     - 1 fall and 1 rise each
     - 1 fall and 1 rise each
     - 1 fall and 1 rise each
   * - ready and iso edges, final wake
     - 1 fall each
     - 1 fall each
     - 1 fall each
   * - First bias-ready after the supplies start
     - 3.637 us
     - 4.150 us
     - 3.043 us
   * - Reconnection after a release
     - 142.8 ns
     - 195.9 ns
     - 112.2 ns
   * - Bias-ready after reconnection
     - 3.091 us
     - 3.462 us
     - 2.451 us
   * - wake_ns (worse of outp and outn)
     - 6.32 ns
     - 7.46 ns
     - 5.71 ns
   * - ipd_ua in the second power-down
     - 0.0019 uA
     - 0.0059 uA
     - 0.0201 uA
   * - vbn_held_mv, vbc_held_mv, 50 ns after the release
     - 0.245 mV, 4.68 mV
     - 0.196 mV, 3.65 mV
     - 0.357 mV, 6.09 mV

Each of ready and iso changes exactly once per event at every corner, so neither timer chatters. M9 gives the ready timer hysteresis; the hold timer needed none. Both entries of this bench happen with the clock at rest, since it runs only through the supply ramp, the short wake, the 0.5 us in which ipd is read and the final wake; the wake bench enters with the clock running.

Before the ready timer was lengthened for the crossings (``make wake-supply`` during the CPU-budget work, 9d8610a to 3e45031, on the schematic array, short release at 4.0075 us), the first bias-ready came at 2.636, 2.963 and 2.136 us, the reconnection took 142.7, 195.7 and 112.2 ns, and bias-ready followed it after 1.992, 2.280 and 1.551 us. The wider vbn switch of the same change leaves vbn 0.2 to 0.36 mV from its final value 50 ns after the release, against 0.06 to 0.15 mV before; wake_ns, which counts, moved by less than 0.2 ns.

Retention of the held bias
--------------------------

R7: ``make retention`` on commit b1d338b, the whole macro at ff_085C_1v98 held in power-down for each hold with the clock stopped, then released into code 128 (29.6 minutes wall at three runs at once, 68.3 CPU-minutes user for the seven). The droop rate is read between a tenth and nine tenths of the hold, the later value less the earlier, so a line that rises reads positive.

.. list-table::
   :header-rows: 1

   * - Hold
     - vbn rate
     - vbc rate
     - vbn, vbc before the release
     - wake_ns
     - wake_differential_ns
   * - 1 ms
     - +0.344 mV/ms
     - +1.202 mV/ms
     - 0.7362 V, 0.7100 V
     - 113.2
     - 5.32
   * - 3 ms
     - +0.343 mV/ms
     - +1.200 mV/ms
     - 0.7369 V, 0.7124 V
     - 183.1
     - 5.41
   * - 5 ms
     - +0.343 mV/ms
     - +1.199 mV/ms
     - 0.7376 V, 0.7148 V
     - 238.3
     - 5.41
   * - 10 ms
     - +0.343 mV/ms
     - +1.194 mV/ms
     - 0.7393 V, 0.7207 V
     - 313.1
     - 5.34
   * - 30 ms
     - +0.342 mV/ms
     - +1.177 mV/ms
     - 0.7461 V, 0.7441 V
     - 433.1
     - 5.40
   * - 10 s
     - end state
     - end state
     - 1.4841 V, 1.5371 V
     - 823.1
     - 244.9
   * - 100 s
     - end state
     - end state
     - 1.4841 V, 1.5371 V
     - 823.1
     - 244.9

Both held lines rise, towards an end state near 1.48 V and 1.54 V that they reach within 10 s. The single-ended wake stays within the specification's 200 ns after up to 3 ms of power-down at this corner, and is 823 ns after any power-down long enough to reach the end state; the differential output is back within 5.4 ns up to 30 ms. The slow corner, where leakage is far lower, was not run.

The first run of this bench (commit 3e45031, schematic array) gave +0.324 and +1.139 mV/ms, wake_ns 6.35, 187.1, 259.6, 358.3 and 513.1 ns for 1 to 30 ms, and 1010.2 ns at the end state. The 1 ms figure moved before the ready-timer change: the same bench at 1 ms on commit 7ae27ce, with the extracted array and the earlier vinca_pd, gave 103.1 ns (outp; outn 7.45 ns) and +0.325 mV/ms. We have not traced which change between 3e45031 and 7ae27ce moved it; the limit that the datasheet states, 3 ms, holds in every run.

Crossings
---------

``make crossings JOBS=4`` on commit b1d338b, once, outside CI: each block's shortest bench at the crossings of the ranges, with the project's own corners of sweeps/vinca_crossings.toml. signoff moves res and cap together, so the passive crossings are corners of their own. The target took 100.7 minutes wall at four runs at once, and 278.6 CPU-minutes user and 1.5 system. Its exit status was 1, because the driver_setup search at ss_n40C_1v62_rclow stopped on a failed measure (Design notes, Benches); after the deck was mended, the driver group of the target ran again on its own and passed, and the figures below are from that second run. array_headroom reads device operating points, so it runs on the schematic array; linearity and the whole-macro blocks use the extracted array.

.. list-table::
   :header-rows: 1

   * - Corner
     - Process
     - vdd
     - Temperature
     - res and cap
   * - ss_n40C_1v98
     - ss
     - 1.98 V
     - -40 C
     - high
   * - ff_085C_1v62
     - ff
     - 1.62 V
     - 85 C
     - low
   * - ss_n40C_1v62_rclow
     - ss
     - 1.62 V
     - -40 C
     - low
   * - ss_n40C_1v98_rclow
     - ss
     - 1.98 V
     - -40 C
     - low
   * - ff_085C_1v98_rchigh
     - ff
     - 1.98 V
     - 85 C
     - high
   * - ff_085C_1v62_rchigh
     - ff
     - 1.62 V
     - 85 C
     - high

Rows of the project's own, worst over the corners each names. Every row is met:

.. list-table::
   :header-rows: 1

   * - Row
     - Limit
     - Worst
     - Where
   * - dnl (linearity, 20 seeds a corner)
     - 0.5 LSB
     - 0.239
     - ss_n40C_1v62_rclow, seed 3
   * - inl (linearity, 20 seeds a corner)
     - 1 LSB
     - 0.227
     - ss_n40C_1v98, seed 7
   * - crossing_output_low (outp at code 255)
     - at least 1.15 V
     - 1.178 V
     - ff_085C_1v62_rchigh
   * - crossing_common_node
     - at least 0.70 V
     - 0.707 V
     - ss_n40C_1v62_rclow
   * - crossing_source_margin
     - at least 0.1 V
     - 0.109 V
     - ff_085C_1v62
   * - crossing_cascode_margin
     - at least 0.1 V
     - 0.174 V
     - ff_085C_1v62_rchigh
   * - crossing_switch_margin
     - at least 0.1 V
     - 0.260 V
     - ff_085C_1v62_rchigh
   * - crossing_bias_source
     - at least 0.1 V
     - 0.108 V
     - ff_085C_1v62
   * - crossing_driver_delay
     - 1 ns
     - 0.651 ns
     - ss_n40C_1v62_rclow
   * - crossing_driver_skew
     - 30 ps
     - 8.12 ps
     - ss_n40C_1v62_rclow
   * - crossing_common_dip
     - 0.1 V
     - 0.021 V
     - ss_n40C_1v98
   * - crossing_decoder
     - 0 errors
     - 0
     - all four
   * - crossing_first_wake
     - 200 ns
     - 2.19 ns
     - ss_n40C_1v62_rclow
   * - crossing_first_hold
     - within 0.15 mV
     - -0.0026 mV
     - ss_n40C_1v98_rclow
   * - crossing_short_hold, crossing_late_hold
     - within 0.15 mV
     - 0 mV
     - all five
   * - crossing_reconnect_step (bias_pd)
     - within 0.15 mV
     - -0.109 mV
     - ff_085C_1v98_rchigh
   * - crossing_vbn_droop, crossing_vbc_droop (10 us held)
     - 0.15 mV, 10 mV
     - -0.0034 mV, -0.011 mV
     - ff_085C_1v98_rchigh
   * - crossing_held_wake (bias_pd)
     - 200 ns
     - 2.19 ns
     - ss_n40C_1v62_rclow

The power-down sequences at each crossing (pd_first_wake and pd_sequence):

.. list-table::
   :header-rows: 1

   * - Corner
     - First bias-ready
     - Reconnection
     - Bias-ready after reconnection
     - First wake
   * - ss_n40C_1v98
     - 3.67 us
     - 182.0 ns
     - 3.67 us
     - 1.82 ns
   * - ff_085C_1v62
     - 2.86 us
     - 107.0 ns
     - 2.80 us
     - 1.78 ns
   * - ss_n40C_1v62_rclow
     - 2.24 us
     - 118.7 ns
     - 2.17 us
     - 2.19 ns
   * - ss_n40C_1v98_rclow
     - 2.24 us
     - 107.7 ns
     - 2.17 us
     - 1.83 ns
   * - ff_085C_1v98_rchigh
     - 4.39 us
     - 190.5 ns
     - 4.43 us
     - 1.87 ns

The reconnection step at ff_085C_1v98_rchigh grew from -0.060 mV in the first run of the crossings to -0.109 mV with the wider vbn switch, still within 0.15 mV; at ss_n40C_1v62_rclow it is -0.031 mV. bias_pd read -0.005 uA into vddd at ss_n40C_1v62_rclow, a few nA flowing back into that source, and 0.022 uA at ff_085C_1v98_rchigh.

In every sequence off stays below 0.06 mV until bias-ready, and the iref path stays closed through a pd that returns during reconnection. At 1.62 V the iso edge crosses 0.9 V up to 2.7 ns before the ready edge does (ff_085C_1v62), since both are read at a fixed 0.9 V; the held error there is 0 mV.

Figures of the block benches at the crossings, not judged by a row:

- driver_setup (run again at every corner after the search was mended, ``signoff sim sweeps/vinca_crossings.toml driver_setup``): setup 428 ps at ss_n40C_1v62 and ss_n40C_1v62_rclow, 261 ps at ss_n40C_1v98, 235 ps at tt_027C_1v80 and ff_085C_1v62, 179 ps at ff_085C_1v98 and ff_085C_1v98_rchigh, against the plan's 3 ns for mux, decoder and driver at the slow corner.
- array_load: the load is 468.7 ohm and 1.127 pF at the rchigh corners, so R times (C + 0.25 pF) is 0.645 ns against the 0.61 ns of the plan's settling budget, and output_low_v is 1.151 V at ff_085C_1v62_rchigh. settle run at the passive crossings (``signoff sim sweeps/vinca_crossings.toml settle``, b448ed9, extracted array) stays well inside its 5 ns: settle_ns 2.696 at ff_085C_1v62_rchigh, 2.346 at ff_085C_1v98_rchigh and 2.872 at ss_n40C_1v62_rclow, with tau 0.585, 0.578 and 0.293 ns; idd_ma 1.952, 2.259 and 1.820.
- bias_unit: with its cascode drain pinned at 0.70 V, the bench's unit cascode keeps only 0.020 V (ff_085C_1v98_rchigh) and 0.035 V (ff_085C_1v62_rchigh) above Vdsat, and the bench's own reference mirror 0.034 V at ff_085C_1v62_rchigh. At those corners the array's common node sits at 0.83 to 1.17 V, not 0.70 V, and array_headroom gives the real cascode margin, 0.174 V at worst.

The first run of these crossings (commit 983011a, schematic array) failed crossing_first_wake and crossing_first_hold at the two slow corners with low res and cap: 359 ns and 684 ns, with -2.37 and -9.54 mV held. Design notes, Bias and power-down, has the cause and the fix; the run above is the same bench after it. That run took 79.5 minutes wall at two runs at once and 153 CPU-minutes.

Mismatch
--------

``make mismatch SEED=7`` on commit b1d338b: the whole-macro ramp and the major carry under the kit's mismatch models at ss_n40C_1v62 and ff_085C_1v98. signoff draws no fewer than two samples, so the seed gives two (70001 and 70002) at each corner where one was planned; signoff/pending keeps that as make_mismatch. The ramp ran as ``signoff sim sweeps/vinca_mismatch.toml ramp_mismatch`` (16.7 minutes wall at two runs at once, 30.0 CPU-minutes user for the four) and the major carry, added to the target afterwards, as ``signoff sim sweeps/vinca_mismatch.toml settle_mismatch`` with the same corners and seed on the configuration of commit b448ed9 (7.2 minutes wall, 10.8 CPU-minutes).

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v62, 70001
     - ss_n40C_1v62, 70002
     - ff_085C_1v98, 70001
     - ff_085C_1v98, 70002
   * - ramp inl_lsb (limit 1)
     - 0.189
     - 0.120
     - 0.136
     - 0.148
   * - ramp dnl_lsb (limit 0.5)
     - 0.117
     - 0.143
     - 0.084
     - 0.107
   * - full_scale_ma
     - 0.954
     - 0.947
     - 0.993
     - 0.984
   * - settle_ns (limit 5)
     - 3.184
     - 3.096
     - 2.170
     - 2.124

Every figure is within its limit. Under mismatch the lowest common node of the MSB cell through the major carry is 0.695 V at ss_n40C_1v62 (0.701 V without mismatch), a little under the 0.70 V that the plan budgets; settle_ns, which that budget protects, is 3.18 ns there. The earlier run of commit 983011a, on the schematic array before the ready timer was lengthened, gave ramp INL 0.134 and 0.069 and DNL 0.086 and 0.076 LSB at ss_n40C_1v62, and 0.101 and 0.091, 0.065 and 0.058 at ff_085C_1v98.

Test sequencer
--------------

Runs on commit f163c12, with rtl/vinca_dac_model.sv of the model's commit 71e35bf beside the sequencer. ``make flow`` and the block bench ran on 21436c7, whose routed Verilog and typed-out SPICE are byte for byte those of f163c12 (``make flow`` again on f163c12, 48 s wall and 56.5 CPU-seconds).

``make testmode`` gave testmode.failures 0 and testmode.unknown_outputs 0 in 1.2 s wall (1.7 CPU-seconds). The self-checking bench checks 560 tester clocks: the whole ramp, every dwell code and its 16 clocks, done and the held 0 after the sequence, a reset from the finished state with the clock running, and the first 40 codes after it. seq and done may move only on a falling edge. The model runs with its unary cells off nominal by +0.5, -0.4, +0.3, -0.6, +0.45, -0.3 and +0.35 units, and the bench's tester reads each carry with a converter two bits finer than the DAC, dithered by one converter step across the 16 samples of a dwell. Each read DNL must lie within 0.02 LSB of the DNL of the model's currents:

.. list-table::
   :header-rows: 1

   * - Carry
     - DNL read (LSB)
     - DNL of the model's currents (LSB)
   * - 31 to 32
     - 0.499
     - 0.498
   * - 63 to 64
     - -0.407
     - -0.401
   * - 95 to 96
     - 0.311
     - 0.298
   * - 127 to 128
     - -0.610
     - -0.600
   * - 159 to 160
     - 0.452
     - 0.448
   * - 191 to 192
     - -0.298
     - -0.301
   * - 223 to 224
     - 0.342
     - 0.348

The reset test makes 1141 checks of the nine output bits: with reset asserted while the clock is stopped low, stopped high and running (asserted in either phase), in the ramp and from the finished state.

The planted fault tests/faults/testseq_carry_side.patch was applied with ``patch -p1`` to a copy of the commit made by ``git archive``, with the model beside it, where ``signoff sim signoff/vinca.toml testmode --corner tt_027C_1v80`` gave failures 119 (112 tester clocks on a wrong code and all seven carries of the read-out) and unknown_outputs 0, so the row testmode_bench is missed. ``signoff run --only faults`` was not run, because it runs the whole spec check on a clean copy first.

``make flow`` took 52 s wall on two OpenROAD threads, 51.8 s user and 9.6 s system. The bench flow, which runs the same script in its own folder (``signoff sim signoff/vinca.toml flow``), gave the same figures in 49 s wall and 58 CPU-seconds. Timing is by OpenSTA on the final database with the flow's routed parasitics at both corners and the 5% derate:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, ss_n40C_1v60
     - fast, ff_n40C_1v95
   * - setup slack, recovery included (ns)
     - 0.214
     - 1.278
   * - hold slack, removal included (ns)
     - 0.577
     - 0.156
   * - seq outputs, setup slack (ns)
     - 0.214
     - 1.278
   * - register to register, setup slack (ns)
     - 3.71
     -

flow.violations is 0: no routing DRC violation, no antenna violation, and no slew, capacitance, fanout or pulse-width violation at either corner. The worst path is seq, from the falling edge through 0.55 ns of clock tree (two clkbuf_2) and 1.04 ns of dfrtn_1 into its 10 fF load, against the next rising edge less the decoder's 3 ns and 0.2 ns of clock uncertainty.

The routed netlist has 58 cells of the kit (18 of them dfrtn_1), which build/spice/vinca_testseq.spice types out as 859 transistors. The layout also holds 16 tap cells and 131 fill cells, which have no devices, and the flow's Verilog leaves them out. scripts/check_routed_spice.py finds the SPICE subcircuit equal to the Verilog, 58 cells and 66 nets.

The highest tester rate follows from the seq slack at the slow corner. seq needs a low phase of at least 5 - 0.214 = 4.79 ns, so the tester clock may run up to 104 MHz at 50% duty, and at 100 MHz its duty cycle (high time) may be up to 52%. The paths between registers need a period of at least 6.29 ns, and the registers a high phase of at least 0.94 ns.

The block bench testseq_start runs the typed-out netlist from reset through 40 codes at 100 MHz, with each seq bit loading a kit mux2_1 and each code read 3 ns before the rising edge that captures it (``signoff sim signoff/vinca.toml testseq_start --corner tt_027C_1v80,ss_n40C_1v62 -j 2``, 78 s wall and 2.5 CPU-minutes for the two). testseq_errors is 0 at both corners, and the sequencer draws 34.1 uA from vddd at tt_027C_1v80 and 28.4 uA at ss_n40C_1v62 while it counts. This block bench was removed on a later commit, since the testmode_ramp bench checks the same netlist code by code through the whole ramp and the first dwell; its figures above stay as recorded.

The sequencer in the macro
~~~~~~~~~~~~~~~~~~~~~~~~~~

From commit 6a789f1 vinca_dac holds the routed sequencer in place of the tie cells, with its clock on clk_seq of vinca_pd and its seq outputs on the test mux of vinca_decoder. From bcf8ea7 the rest of the macro is the subcircuit vinca_core, which the ramp, settle and wake_sequence benches take with seq tied low, while the wake bench takes vinca_dac (Design notes, Simulation time).

``make testmode-ramp`` on 6a789f1 (``signoff sim signoff/vinca.toml testmode_ramp --corner tt_027C_1v80,ss_n40C_1v62 -j 2``, 8.0 minutes wall, 15.5 CPU-minutes user) runs the routed sequencer, the decoder with its test mux, vinca_pd for the clock gates and vinca_bias, all as transistors, with test_en high and the tester clock at 100 MHz and 50% duty. Every decoder output is read 0.5 ns before each of the 288 rising edges of clk_cells that capture the ramp and the first dwell:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
   * - errors (testmode_ramp row at tt_027C_1v80, limit 0)
     - 0
     - 0
   * - setup_margin_ns, last decoder edge to clk_cells
     - 4.37
     - 3.98
   * - time points, iterations
     - 31,207, 147,340
     - 31,492, 165,554

Three earlier runs of this deck failed on the simulator's tolerances, not on the design (Design notes, Test sequencer): at the ramp's trtol of 1000, and at ngspice's default reltol with trtol 20, where ss_n40C_1v62 gave 168 errors. The runs above keep reltol 1e-4 and trtol 20.

DR 4: ``signoff sim signoff/vinca.toml wake --corner ff_085C_1v98`` on the netlists of 6a789f1 (14.4 minutes wall and CPU) gave wake_ns 5.627 ns and ipd_ua 0.0332 uA, of which 0.0020 uA into vdda, 0.0311 uA into vddd and 0.00005 uA into iref. With the tie cells the same bench gave 5.627 ns and 0.0232 uA (CI of b448ed9), so the routed sequencer leaks about 0.010 uA at this corner with its clock at rest.

Model and spectrum
------------------

``signoff sim signoff/vinca.toml model --corner tt_027C_1v80`` on commit c9b6623 (1 min 22 s wall, 79.4 CPU-s printed by the bench as cpu_s, of which ngspice takes nearly all). The bench simulated vinca_bias and the extracted vinca_array at DC, a copy of vinca_load, a full-scale step through twelve vinca_driver cells, and the DC code sweep of the array and its loads; the other cells are schematics.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
   * - error_lsb (model_agreement, limit 0.25)
     - 0.0023, at code 255 on outp
   * - tau_ns, mean of tau_on_ns and tau_off_ns
     - 0.473
   * - tau_on_ns, output that the cells turn onto
     - 0.434
   * - tau_off_ns, output that the cells leave
     - 0.512
   * - full_scale_ma
     - 0.982
   * - load_ohm
     - 400.15
   * - lsb_mv, outp of the transistor sweep
     - 1.541

The same comparison with the nominal 400 ohm in place of the fitted load gives 0.092 LSB at code 255, computed from the files of that run.

The row holds tt_027C_1v80 alone. The same bench at the other corners (``--corner ss_n40C_1v62`` and ``--corner ff_085C_1v98`` on c9b6623, one after the other, 69.6 and 43.6 CPU-s) gives, not judged:

.. list-table::
   :header-rows: 1

   * - Figure
     - ss_n40C_1v62
     - ff_085C_1v98
   * - error_lsb
     - 0.0025, code 0 on outn
     - 0.0033, code 0 on outn
   * - tau_ns (on, off)
     - 0.580 (0.542, 0.618)
     - 0.375 (0.310, 0.440)
   * - full_scale_ma
     - 0.961
     - 0.989
   * - load_ohm
     - 442.83
     - 352.82

``make spectrum`` on commit c9b6623 (6.4 s wall, 8.8 CPU-s user with the layout drawn again), the spectrum bench at tt_027C_1v80 with seeds 1 and 2, which are the seeds that ``signoff run`` draws for a row with two samples:

.. list-table::
   :header-rows: 1

   * - Figure
     - seed 1
     - seed 2
   * - sfdr_dbc (sfdr, limit 50; sfdr_high, limit 56)
     - 68.24
     - 68.23
   * - spur_bin
     - 449
     - 449
   * - full_scale_ma
     - 0.989
     - 1.000
   * - cpu_s
     - 2.5
     - 2.4

An exact 8-bit staircase gives 68.22 dBc with its largest spur at bin 449 on this record, so both samples are limited by quantisation.

The planted fault array_last_row_dropped (``signoff sim signoff/vinca.toml spectrum --corner tt_027C_1v80 --samples 2`` on a patched copy of c9b6623 after ``python3 scripts/gen_array.py && make layout``) leaves 239 units and gives sfdr_dbc 43.06 and 43.03 at seeds 1 and 2, with the largest spur at bin 166, the second harmonic, and a full scale of 0.927 and 0.937 mA.

``signoff run signoff/vinca.toml --only faults -j 2`` on the same commit with the fault's entry added gave the same figures in signoff's own patched copy and build (sfdr missed at both samples, 43.061 and 43.035 dBc). The group gave no verdict, because for ``--only faults`` signoff reruns every row of the clean design in one run, and that run stopped at its 60-minute time-out after the linearity, settle, wake and ramp benches (57 CPU-minutes user in all). In a whole ``signoff run`` the faults take the clean figures of the spec check.

Model of the whole macro
------------------------

vinca_dac_model now has every pin of the macro: the sequencer and the rotation of dem_en are their RTL inside it, the full scale follows iref, and the outputs move after a clock-to-output delay with one time constant for the output that the cells turn onto and another for the one that they leave. Each run below is ``signoff sim`` at tt_027C_1v80 on commit 16f6d5d, beside at most one other run, except where it says otherwise. d79fcbe changes only comments of the model and the wake checks of the model bench, whose run is on d79fcbe.

.. list-table::
   :header-rows: 1

   * - Command
     - Wall, CPU
     - Figures
   * - ``signoff sim signoff/vinca.toml model --corner tt_027C_1v80``
     - 1 min 23 s, 74.8 CPU-s (cpu_s)
     - error_lsb 0.0023 (model_agreement, limit 0.25), delay_ns 0.689, tau_on_ns 0.490, tau_off_ns 0.530, full_scale_ma 0.982 at reference_ua 30.810, load_ohm 400.15
   * - ``signoff sim signoff/vinca.toml spectrum --corner tt_027C_1v80 --samples 2 -j 1``
     - 1 min 19 s, cpu_s 35.9 and 34.8 with the ramp beside it (2.5 and 2.4 before the step was fitted)
     - sfdr_dbc 68.22 and 68.21 (sfdr, limit 50; sfdr_high, 56), tau_on_ns 0.491 and 0.493, tau_off_ns 0.530 and 0.532
   * - ``signoff sim signoff/vinca.toml ramp --corner tt_027C_1v80``
     - 7 min 18 s, 7 min 17 s of CPU, of which the model's part of the post 3.2 CPU-s
     - inl_lsb 0.0346 as before, model_error_lsb 0.0722 at code 0 on outn (model_ramp, limit 0.25), model_iref_ua 30.777 against model_reference_ua 30.810. The same again on 59b031a, whose post leaves the model out under a mismatch sample (6 min 42 s wall)
   * - ``signoff sim signoff/vinca.toml model_check --corner tt_027C_1v80`` on d79fcbe
     - 11 s, 11.9 CPU-s
     - errors 0 (model_bench, limit 0)
   * - ``signoff sim signoff/vinca.toml testmode --corner tt_027C_1v80``
     - 2 s
     - failures 0, unknown_outputs 0. The planted carry-side fault, applied to a copy, gives 119 failures

The ramp's post at the other corners was run by hand on the ramp folders of the CI run of 1d7ff2c (their run.sp, cells.spice and ramp.dat, with signoff's start-up lines for ngspice), not judged: model_error_lsb 0.076 at ss_n40C_1v62 and 0.202 at ff_085C_1v98, both at code 0 on outn, in 3.5 and 3.9 CPU-s. From code 32 on the largest difference is 0.025, 0.031 and 0.029 LSB at tt, ss and ff. The rest lies in the first codes, which still settle from the first clock edge (Design notes, Known behaviour).

The model bench against the transistor figures that it names, with 5% allowed:

.. list-table::
   :header-rows: 1

   * - Figure
     - Model
     - Transistors
   * - 10-90% time constant, output that the cells turn onto
     - 0.4903 ns
     - 0.490 ns, step of the model bench at tt_027C_1v80
   * - 10-90% time constant, output that the cells leave
     - 0.5303 ns
     - 0.530 ns, same step
   * - 50% point after the clock edge, onto and leaving
     - 1.0288 and 1.0567 ns
     - 1.013 and 1.072 ns, same step
   * - Wake into mid-scale after 10 us of power-down
     - 16.35 ns
     - 16.82 ns, wake bench at tt_027C_1v80, CI of 1d7ff2c
   * - Wake after 2.7 ms, under the retention
     - 16.35 ns
     - within 200 ns up to 3 ms, ``make retention`` at ff_085C_1v98 on b1d338b
   * - Wake after 10 s, lines at their end state
     - 816.35 ns
     - 823.1 ns, same runs

The bench also checks every code's level with dem_en low, the first edge before the clock gate opens, the full scale against iref, 257 codes with dem_en high against the rotation as specified and the use of each unary cell (128 of 896 each), the pointer cleared by a power-down, the whole test sequence with rst_n, done and the rotation bypassed, a reset after the sequence, and the exit from test mode. A copy of vinca_dwa whose pointer moves one cell too far, and the two time constants swapped, each fail it (tests/test_model_check.py).

``make sfdr-seeds SFDR_RUN=`` the run folder of the CI run of 1d7ff2c on d79fcbe's tree (6 min 6 s wall, 6.1 CPU-minutes, one Icarus run at a time): the static SFDR of the spectrum bench's tone (8192 updates, 83 cycles) through the model with the cell currents of each linearity sample, with the RTL rotation in Icarus. An exact 8-bit staircase gives 68.22 dBc in both modes. A sum of the same currents in Python gives the same dem_en-low figures to 0.01 dB for the five samples checked (seeds 14 at each corner, 17 at tt and ss).

.. list-table::
   :header-rows: 1

   * - Corner
     - dem_en low, min, median, max
     - Worst seed
     - dem_en high, min, median, max
     - Worst seed
   * - tt_027C_1v80
     - 66.03, 68.21, 68.33 dBc
     - 14
     - 68.14, 68.22, 68.30 dBc
     - 7
   * - ss_n40C_1v62
     - 64.48, 68.19, 68.35 dBc
     - 14
     - 68.13, 68.22, 68.32 dBc
     - 7
   * - ff_085C_1v98
     - 67.16, 68.22, 68.32 dBc
     - 14
     - 68.15, 68.22, 68.29 dBc
     - 7

With dem_en low, seed 14 is the worst at every corner, its largest spur the second harmonic (bin 166), and seeds 16 and 17 follow at ss_n40C_1v62 (66.79 and 66.46 dBc). With dem_en high every seed lies within 0.1 dB of the staircase.

.. list-table::
   :header-rows: 1

   * - Seed
     - tt_027C_1v80, dem_en low
     - tt_027C_1v80, dem_en high
     - ss_n40C_1v62, dem_en low
     - ss_n40C_1v62, dem_en high
     - ff_085C_1v98, dem_en low
     - ff_085C_1v98, dem_en high
   * - 1
     - 68.22
     - 68.26
     - 68.23
     - 68.26
     - 68.22
     - 68.26
   * - 2
     - 68.21
     - 68.20
     - 68.20
     - 68.20
     - 68.21
     - 68.20
   * - 3
     - 68.28
     - 68.25
     - 68.29
     - 68.26
     - 68.27
     - 68.25
   * - 4
     - 68.19
     - 68.21
     - 68.19
     - 68.21
     - 68.19
     - 68.21
   * - 5
     - 68.20
     - 68.22
     - 68.20
     - 68.22
     - 68.20
     - 68.22
   * - 6
     - 68.22
     - 68.20
     - 68.22
     - 68.20
     - 68.22
     - 68.20
   * - 7
     - 68.16
     - 68.14
     - 68.15
     - 68.13
     - 68.17
     - 68.15
   * - 8
     - 68.26
     - 68.26
     - 68.27
     - 68.26
     - 68.26
     - 68.25
   * - 9
     - 68.18
     - 68.21
     - 68.18
     - 68.20
     - 68.18
     - 68.20
   * - 10
     - 68.17
     - 68.17
     - 67.88
     - 68.16
     - 68.17
     - 68.17
   * - 11
     - 68.16
     - 68.21
     - 68.15
     - 68.21
     - 68.17
     - 68.21
   * - 12
     - 68.30
     - 68.23
     - 68.32
     - 68.23
     - 68.29
     - 68.23
   * - 13
     - 68.33
     - 68.30
     - 68.35
     - 68.32
     - 68.32
     - 68.29
   * - 14
     - 66.03
     - 68.22
     - 64.48
     - 68.22
     - 67.16
     - 68.22
   * - 15
     - 68.32
     - 68.29
     - 68.34
     - 68.30
     - 68.31
     - 68.28
   * - 16
     - 68.21
     - 68.23
     - 66.79
     - 68.23
     - 68.21
     - 68.23
   * - 17
     - 67.98
     - 68.29
     - 66.46
     - 68.31
     - 68.26
     - 68.29
   * - 18
     - 68.24
     - 68.20
     - 68.24
     - 68.19
     - 68.24
     - 68.20
   * - 19
     - 68.16
     - 68.19
     - 68.14
     - 68.19
     - 68.16
     - 68.20
   * - 20
     - 68.24
     - 68.22
     - 68.06
     - 68.21
     - 68.24
     - 68.22

``python3 -m pytest -q tests`` on 59b031a: 294 passed in 54 s wall (60 CPU-s) beside the ramp. The tests of the new measurements take 42 CPU-s, most of it the two runs of the model bench and the model runs of the SFDR command.

CPU added to a ``.ci/run``, from the runs above: the spectrum's step fit 55 to 65 CPU-s for its two samples, the ramp's model part about 11 CPU-s at its three corners, the model bench 12 CPU-s, and the new tests 42 CPU-s, about 2.2 CPU-minutes in all. A whole ``.ci/run`` was not made.

History
-------

The tables below are the runs of the first whole-macro circuit, before R4 to R7 and before the array was drawn, all on the schematic netlists. They are kept as they were recorded.

CI run of b448ed9
~~~~~~~~~~~~~~~~~

Before the model, the sequencer and the flow were built.


The whole ``.ci/run`` on a clean clone of commit b448ed9 with ../shared beside it, an empty HOME and ``env -i`` (PATH, PDK_ROOT, PDK, HOME, RUSTUP_HOME only), timed with ``time``, on 2026-12-25 from 18:59 UTC. The machine has eight cores; between one and five other simulations of the crossings and of a convergence check shared it throughout.

- pytest: 64 passed.
- ``signoff run signoff/vinca_array.toml``: SIGNOFF PASS (DRC, LVS, extraction, the dnl row at three corners with 20 seeds, the layout fault caught by LVS).
- ``signoff run signoff/vinca.toml``: SIGNOFF OPEN, 9 of 16 rows met; the seven open rows are the model, spectrum, test-mode and flow rows, all on the pending list as not built. The transposed-drain fault was caught by the dnl row. Exit 0.
- Time: 18 min 3 s wall, 78 min 59 s user and 1 min 37 s system, so 80.6 CPU-minutes against the 120 of the budget. The spec check took 1019 s, the vinca_array configuration under a minute and the fault reruns 28 s.

.. list-table::
   :header-rows: 1

   * - Row (bench)
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - dnl (linearity, worst of 20 seeds)
     - 0.2037
     - 0.2414
     - 0.1835
   * - inl (linearity, worst of 20 seeds)
     - 0.1927
     - 0.2299
     - 0.1709
   * - settling (settle_ns)
     - 2.241
     - 3.083
     - 2.108
   * - wake, wake_fast (wake_ns)
     - 6.327
     - 7.443
     - 5.627
   * - supply_active (idd_ma), row at tt only
     - 1.928
     - 1.801
     - 2.262
   * - supply_powerdown (ipd_ua), row at ff only
     - 0.0048
     - 0.0045
     - 0.0232
   * - function_typical, function (ramp inl_lsb)
     - 0.1099
     - 0.0501
     - 0.1964
   * - wake_sequence (wake_ns), row at ss only
     -
     - 7.455
     -

Each run is one ngspice thread, so its wall time, read from the times of the files in its run folder, is close to its CPU time:

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity, 20 seeds
     - all 60 runs within 21 s
     -
     -
   * - settle
     - 163 s
     - 168 s
     - 173 s
   * - ramp
     - 478 s
     - 443 s
     - 473 s
   * - wake
     - 633 s
     - 642 s
     - 622 s
   * - wake_sequence
     -
     - 829 s
     -

wake_sequence at ss_n40C_1v62 is the critical path. The ramp's INL is larger on the extracted array than it was on the schematic (0.024, 0.014 and 0.041 LSB at tt, ss and ff in the CPU-time runs below); the same ramp at ngspice's default trtol of 7 (``signoff sim signoff/vinca.toml ramp --corner tt_027C_1v80,ff_085C_1v98 -D ramp_trtol=7`` on b448ed9, 33.8 minutes wall and 65.6 CPU-minutes for the two) gives 0.109737 and 0.196348 LSB against 0.109894 and 0.196372, so the rise comes with the extracted array and not with the truncation allowance. ``signoff sim signoff/vinca.toml ramp --schematic --corner ff_085C_1v98`` on the same commit gives 0.0224 LSB. On both netlists the INL curve has one shape: it falls from code 0 to its lowest near code 33 and then returns along a straight line to code 255. The first 32 codes, the first 320 ns of the run, carry a settling error in outn (0.5 mV high at code 0 on the extracted array against the schematic, equal by code 32), and the endpoint line, which passes through code 0, carries that error across the whole ramp. A copy of the ff_085C_1v98 deck that also saved the bias lines, run by hand to 600 ns, shows the cause: the first clock edge after the operating point kicks vbn down by 0.48 mV, and it is still 0.37 mV low at the first sample (Design notes, Known behaviour).


Whole-macro transients, first circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Runs of ``signoff sim signoff/vinca.toml BENCH --corner CORNERS`` on 2026-12-25, with the netlists and benches of the commit that added KLU to the options. settle at ss_n40C_1v62 and ff_085C_1v98 ran once before that, with SPARSE, on the same netlists. linearity ran 20 seeds at each corner.

.. list-table::
   :header-rows: 1

   * - Bench
     - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity
     - dnl_lsb, worst of 20 seeds
     - 0.179
     - 0.212
     - 0.161
   * - linearity
     - inl_lsb, worst of 20 seeds
     - 0.160
     - 0.190
     - 0.145
   * - ramp
     - inl_lsb
     - 0.0202
     - 0.0137
     - 0.0327
   * - ramp
     - dnl_lsb
     - 0.0019
     - 0.0015
     - 0.0033
   * - ramp
     - full_scale_ma
     - 0.982
     - 0.957
     - 0.989
   * - settle
     - settle_ns (worse of outp and outn)
     - 2.214
     - 3.006
     - 2.110
   * - settle
     - settle_differential_ns
     - 1.288
     - 2.041
     - 1.048
   * - settle
     - idd_ma
     - 1.938
     - 1.819
     - 2.273
   * - settle
     - tau_ns
     - 0.445
     - 0.552
     - 0.325
   * - settle
     - common_min_v, common_dip_v
     - 0.936, 0.018
     - 0.701, 0.012
     - 1.178, 0.020
   * - wake
     - wake_ns (worse of outp and outn)
     - 6.23
     - 7.33
     - 5.65
   * - wake
     - wake_differential_ns
     - 6.02
     - 7.18
     - 5.38
   * - wake
     - ipd_ua
     - 0.0029
     - 0.433
     - 0.0228
   * - wake
     - ipd_vdda_ua, ipd_vddd_ua, ipd_iref_ua
     - 0.0001, 0.0028, 0.0000
     - 0.0001, 0.4334, 0.0000
     - 0.0019, 0.0208, 0.0001
   * - wake
     - vbn_droop_mv, vbn_held_mv
     - 0.002, 0.103
     - 0.002, 0.064
     - 0.003, 0.123
   * - wake
     - vbc_droop_mv, vbc_held_mv
     - 0.007, 3.68
     - 0.005, 2.92
     - 0.011, 4.91

The wake figures of the held lines were read again from the same waveforms after the measurement was changed to sample them 50 ns after the release.

Convergence of reltol, first circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The settling band at ss_n40C_1v62 is 0.87 mV, so we repeated settle and ramp there at ``reltol=1e-5`` (``make converge``).

.. list-table::
   :header-rows: 1

   * - Figure at ss_n40C_1v62
     - reltol 1e-4
     - reltol 1e-5
     - Difference
   * - settle_ns
     - 3.006
     - 3.002
     - 0.003 ns
   * - settle_differential_ns
     - 2.041
     - 2.036
     - 0.005 ns
   * - idd_ma
     - 1.819
     - 1.819
     - 0.000 mA
   * - common_min_v
     - 0.7012
     - 0.7011
     - 0.1 mV
   * - ramp inl_lsb
     - 0.013692
     - 0.013691
     - 0.000001 LSB
   * - ramp dnl_lsb
     - 0.0014513
     - 0.0014472
     - 0.000004 LSB

The settle run at 1e-4 used SPARSE and the others KLU. Both figures moved far less than the 0.1 ns and 0.05 LSB that the design review asked for. The ramp at 1e-5 took 60 minutes.

Supplies rising under pd, first circuit
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The wake_sequence bench ramps every supply from 0 V over 1 us with pd high, releases pd at 4.0075 us for 200 ns, so that bias-ready is cleared and pd returns before it is set again, then holds pd for 10 us and releases it into code 128. The project's row wake_sequence holds its wake_ns to the specification's 200 ns at ss_n40C_1v62. The runs are ``signoff sim signoff/vinca.toml wake_sequence --corner CORNER``, the row's own at ss_n40C_1v62 and ``make wake-supply``'s at tt_027C_1v80 and ff_085C_1v98:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - wake_ns (worse of outp and outn)
     - 6.24 ns
     - 7.34 ns
     - 5.50 ns
   * - wake_differential_ns
     - 6.08 ns
     - 7.18 ns
     - 5.37 ns
   * - ipd_ua (second power-down)
     - 0.145 uA, all but 0.0001 uA into vddd
     - 0.602 uA, all but 0.0001 uA into vddd
     - 0.140 uA, of which 0.138 uA into vddd
   * - vbn_held_mv, vbc_held_mv
     - 0.116 mV, 3.70 mV
     - 0.063 mV, 2.92 mV
     - 0.149 mV, 4.98 mV

The waveforms at ss_n40C_1v62 show each step of the sequence. The lines charge with the cells conducting until bias-ready rises near 2.7 us, and only then are they isolated and the cells forced off. After the 200 ns wake, the second pd leaves the cells conducting until bias-ready rises again near 6.3 us.

CPU time, first circuit
~~~~~~~~~~~~~~~~~~~~~~~

Wall time of each run, read from the times of the files in its run folder (the deck written at the start, the post script's log at the end). Eight runs shared the eight cores, so each is close to one core's CPU time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - linearity, one seed
     - 2 to 3 s
     -
     -
   * - settle
     - 4.3 min
     - 7.2 min (reltol 1e-5)
     -
   * - ramp
     - 26.8 min
     - 25.4 min
     - 24.5 min
   * - wake
     - 29.8 min
     - 28.5 min
     - 30.5 min
   * - wake_sequence
     -
     - 58 min
     -

The whole signoff run therefore has wake_sequence at ss_n40C_1v62 on its critical path and takes longer than the 30 minutes that CI aims at. One whole ``.ci/run`` on a clean clone of the commit that added this table, with an empty HOME, took 52 minutes on eight cores while one or two other simulations shared the machine, and of that the spec check was 3048 s and the planted fault 23 s. It ended in SIGNOFF OPEN with 9 of 16 rows met and the seven rows of parts not yet built open on the pending list, and exited 0. Its figures equal those in the first table.

Datasheet figures
-----------------

The benches of the datasheet's figures, in the section for datasheet benches of signoff/vinca.toml, run by ``make datasheet-static``, ``make datasheet-dynamics`` and ``make datasheet-rate`` (together ``make datasheet-figures``) with two runs at once, one ngspice thread each, while other runs shared the machine. The netlists and layouts are those of ea67d9d, before the dem_en pin. Each command below names the commit it ran on. Extracted means the three drawn blocks as extracted by signoff (capacitance only), with vinca_pd, vinca_decoder, vinca_driver and the loads as schematics.

Static benches
~~~~~~~~~~~~~~

``make datasheet-static`` on 374c335: full_scale, compliance, impedance and rejection at the three corners, full_scale at tt_027C_1v80 at -40, 27 and 85 C, the drift from those three runs, and model_sfdr at the sfdr row's samples (seeds 1 and 2). 1 min 44 s wall, 2 min 39 s user and 10 s system, most of it model_sfdr (10 CPU-s a sample) and the layouts that the target rebuilds.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - full_scale: full_scale_ma, iref_ua
     - 0.98211, 30.810
     - 0.96098, 30.152
     - 0.98907, 31.020
   * - full_scale: gain_error_pct, full_scale_error_pct
     - 0.0040, -1.4038
     - -0.0130, -3.5248
     - 0.0313, -0.7049
   * - full_scale: offset_na, zero_scale_lsb
     - 0.0193, 5.0e-6
     - 0.0170, 4.5e-6
     - 0.0780, 2.0e-5
   * - compliance: compliance_v, full_scale_level_v, rise_to_supply_lsb
     - 0.5211, 1.4016, 0.0046
     - 0.4786, 1.2216, 0.0042
     - 0.5596, 1.5816, 0.0086
   * - impedance: code_255_dc_mohm, code_255_10mhz_kohm, code_255_capacitance_pf
     - 20.19, 54.95, 0.2870
     - 22.96, 64.25, 0.2462
     - 10.62, 42.02, 0.3729
   * - impedance: code_128_dc_mohm, code_128_10mhz_kohm, code_128_capacitance_pf
     - 44.62, 76.03, 0.2091
     - 51.91, 82.88, 0.1919
     - 23.68, 65.15, 0.2438
   * - impedance: code_0_dc_mohm, code_0_10mhz_kohm, code_0_capacitance_pf
     - 83126, 118.2, 0.1346
     - 83104, 112.3, 0.1418
     - 83149, 125.3, 0.1270
   * - rejection: vdda_code_128_db, vdda_code_255_db
     - 108.12, 53.18
     - 102.13, 48.05
     - 102.03, 52.67
   * - rejection: vddd_code_128_db, vddd_code_255_db
     - 93.94, 38.94
     - 94.20, 38.03
     - 93.87, 40.19

full_scale at tt_027C_1v80 and -40, 27 and 85 C: full_scale_ma 0.98262, 0.98211 and 0.98101, iref_ua 30.827, 30.810 and 30.774, gain_error_pct 0.0014, 0.0040 and 0.0073, offset_na 0.019, 0.019 and 0.076. ``python3 -m measure.transfer --drift`` on the three: full_scale_drift_ppm_per_k -13.11, gain_drift_ppm_per_k 0.48, iref_drift_ppm_per_k -13.58.

The code-0 impedance, 83 Gohm at every corner, is the conductance floor that ngspice adds (gmin) and not a property of the array. A first run of the rejection deck with KLU fell back to a transient operating point after gmin and source stepping failed, and its post, which reads the run log, refused it. The deck now takes the Sparse solver, whose run converged directly and gave the same figures.

model_sfdr: sfdr_dbc at each of 1.013, 5.017, 10.022, 15.002, 25.012, 40.002 and 48.987 MHz, 68.225 (sample 1) and 68.207 (sample 2), and 68.217 for the exact staircase at every frequency.

Dynamics
~~~~~~~~

``make datasheet-dynamics`` on 374c335: the dynamics bench at tt_027C_1v80 and ss_n40C_1v62, two runs at once, 5 min 39 s wall and 10 min 50 s user (cpu_s 328 and 313 s).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
   * - step_half_lsb_ns, step_0p1pct_ns (worse of outp and outn, worst of three steps each way)
     - 4.139, 4.517
     - 5.278, 5.771
   * - step up and down, outp, to 0.5 LSB
     - 4.138, 3.819
     - 5.274, 5.046
   * - step up and down, outn, to 0.5 LSB
     - 3.826, 4.139
     - 5.049, 5.278
   * - step up and down, differential, to 0.5 LSB and to 0.1%
     - 3.994, 3.991; 4.337, 4.338
     - 5.165, 5.166; 5.553, 5.559
   * - swing_outp_mv, swing_differential_mv
     - 392.49, 784.99
     - 421.10, 842.20
   * - glitch_up_N_pvs for N = 32, 64, 96, 128, 160, 192, 224
     - 6.627, 4.251, 1.995, -0.259, -2.500, -4.763, -7.138
     - 7.537, 5.143, 2.881, 0.597, -1.750, -3.973, -6.393
   * - glitch_down_N_pvs, same carries
     - 7.766, 5.550, 3.213, 0.905, -1.387, -3.688, -6.227
     - 8.833, 6.544, 4.035, 1.944, -0.376, -2.707, -5.441
   * - glitch_outp_worst_pvs, glitch_outn_worst_pvs
     - -3.609, 4.171
     - -4.214, 4.618
   * - feedthrough_128 ptp of outp, outn, differential (mV)
     - 0.0583, 0.0533, 0.0289
     - 0.0466, 0.0450, 0.0202
   * - feedthrough_255 ptp of outp, outn, differential (mV)
     - 0.1516, 0.0568, 0.1997
     - 0.1215, 0.0352, 0.1567
   * - feedthrough_128 and feedthrough_255 at 100 MHz, outp (mV)
     - 0.00010, 0.00023
     - 0.00004, 0.00003

The first run of the bench, on c2daf5e, had one held code and read the ripple at 100 MHz by the trapezoidal rule, which gave 15 uV on outp at code 128 from the DC level leaking through the uneven steps (Design notes, Benches). Its steps and glitch figures at tt_027C_1v80 were the same to the last digit as those above.

Test-mode read-out
~~~~~~~~~~~~~~~~~~

``make testmode`` on c2daf5e: failures 0, unknown_outputs 0, and undithered_error_lsb 0.2001. The bench prints each carry's DNL as read with the dither, as read without it, and the model's: 0.499, 0.499 and 0.498 LSB at 31 to 32, -0.407, -0.500 and -0.401 at 63 to 64, 0.311, 0.499 and 0.298 at 95 to 96, -0.610, -0.750 and -0.600 at 127 to 128, 0.452, 0.499 and 0.448 at 159 to 160, -0.298, -0.251 and -0.301 at 191 to 192, 0.342, 0.249 and 0.348 at 223 to 224.

Supply current and the 24.61 MHz tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``make datasheet-rate`` on 7435506: rate_busy, rate_held and tone_25mhz at tt_027C_1v80, two runs at once, 19 min 6 s wall and 30 min 38 s user. rate_held stopped after its four held runs, at the test-mode run, because the last time point of the simulation fell just short of the 180 ns to which the mean was taken, and the target failed. ``signoff sim signoff/vinca.toml rate_held --corner tt_027C_1v80 --out build/signoff/datasheet_rate_held`` on 4605a28, where the decks run 1 ns past the last edge, took 9 min 44 s alone (cpu_s 576).

.. list-table::
   :header-rows: 1

   * - Update rate
     - busy: vdda_ma, vddd_ma, total_ma
     - held: vdda_ma, vddd_ma, total_ma
   * - 10 MHz
     - 0.98109, 0.05867, 1.07053
     - 0.98107, 0.01358, 1.0254
   * - 25 MHz
     - 0.98110, 0.14668, 1.15856
     - 0.98107, 0.03394, 1.0458
   * - 50 MHz
     - 0.98110, 0.29334, 1.30522
     - 0.98109, 0.06787, 1.0797
   * - 100 MHz
     - 0.98114, 0.58665, 1.59856
     - 0.98111, 0.13579, 1.1477

iref_ua 30.777 in every run. Fits: busy_vddd_charge_pc 5.866 and busy_vddd_static_ma 1.4e-5, held_vddd_charge_pc 1.358 and held_vddd_static_ma -1.3e-5. Test mode at 100 MHz through vinca_dac with the routed sequencer, whose ramp outp followed one code an update over the 12 updates read: test_100mhz_vdda_ma 0.98092, test_100mhz_vddd_ma 0.34024, total 1.3519. cpu_s 701 (rate_busy), 576 (rate_held on 4605a28).

Before these runs the busy pattern at 100 MHz was run by hand at the ramp's truncation allowance (trtol 1000): vddd 0.5593 mA against 0.5866 mA at trtol 20, and vdda 0.98114 mA at both, in 136 s against about 240 s. The bench keeps trtol 20.

tone_25mhz (63 cycles in 256 updates, 24.609 MHz): sfdr_settled_dbc 58.889 with its spur at bin 111 as the staircase's (58.885), sfdr_mean_dbc 51.349 with its spur at bin 52, h2 and h3 of the period means -62.75 and -55.65 dBc against the staircase's h3 of -62.85 dBc, vbn and vbc excursion 0.170 and 6.109 mV, cpu_s 622.

Data-weighted averaging
-----------------------

Runs of vinca_dwa, the rotation of the unary cells, and of the macro with it in vinca_core, started by hand on 2026-12-26 while two to six other runs shared the eight cores. The figures are on the netlists of commit f2bf268, the same for the later commits of this section, unless a run names the one-hot netlist of 2469092, which the first runs took.

Constraints
~~~~~~~~~~~

The numbers of flow/vinca_dwa.sdc come from copies of two block decks as signoff assembles them, run by hand with ngspice on one thread and the run folder's .spiceinit:

- The pins and decoder of decoder_truth, with the MSB code stepped through 40 codes that hold every transition and the thermometer outputs loaded by 3 fF. From a code pin to the last thermometer edge the decoder took 1.094 ns at most at ss_n40C_1v62, and 0.273 ns at least and 0.445 ns at most at ff_085C_1v98.
- The driver of driver_setup, with d moved after the clock edge in steps of 20 ps. A d edge 0.23 ns or less before the clock's crossing at the driver was not captured at ss_n40C_1v62, and 0.11 ns or less before it at ff_085C_1v98, so the driver's hold time is negative at both corners. The SDC keeps a hold of zero. driver_setup itself gave 428 ps of setup at ss_n40C_1v62 and 179 ps at ff_085C_1v98.

Flow
~~~~

``make build/spice/vinca_dwa.spice`` (the flow into build/flow_dwa, then the typed-out SPICE and its check, 1 min 19 s wall, 88 s user) and ``signoff sim signoff/vinca.toml flow_dwa --corner tt_027C_1v80`` (1 min 26 s wall, 97 s user and 10 s system, on two OpenROAD threads) gave the same figures. Timing is by OpenSTA on the final database with the flow's routed parasitics at both corners and the 5% derate, first under the functional constraints and then with test_select held high by case analysis and the thermometer at 7.9 ns:

.. list-table::
   :header-rows: 1

   * - Figure
     - slow, ss_n40C_1v60
     - fast, ff_n40C_1v95
   * - setup slack, functional (ns)
     - 0.283
     - 1.695
   * - hold slack, functional (ns)
     - 0.988
     - 0.459
   * - setup slack, test mode (ns)
     - 0.390
     - 1.073
   * - hold slack, test mode (ns)
     - 0.988
     - 0.480
   * - cells outputs, setup slack, functional (ns)
     - 0.283
     - 1.695

flow_dwa.violations is 0, so the rows dwa_routed, dwa_setup (0.283 ns) and dwa_hold (0.459 ns) are met. The worst functional path runs from thermometer[2] through its port buffer, a mux4_2 of the rotation (1.35 ns) and the bypass's a21o_1 to cells[7]. In test mode the worst runs from thermometer[6] through its buf_4 (0.41 ns) and the a21o_1 (0.54 ns) to cells[6]. The worst hold path is thermometer[7] into pointer[0] at the fast corner.

The routed netlist has 147 cells of the kit (four registers and 13 buf_4 port buffers among them), 1204.9 um2 without the taps, which build/spice/vinca_dwa.spice types out as 1388 transistors. scripts/check_routed_spice.py finds the SPICE subcircuit equal to the Verilog, 147 cells and 157 nets. The sequencer's flow bench, run again after the flow script took the design as an argument, gave the figures of the CI run unchanged in 49 s wall.

Earlier netlists of the same block, each a run of ``flow/run.sh vinca_dwa`` (Design notes, Data-weighted averaging):

.. list-table::
   :header-rows: 1

   * - RTL and constraints
     - Worst setup slack (ns)
     - Cells
   * - three-bit pointer and adder, every path at 7.9 ns
     - -2.18
     - 104
   * - one-hot pointer, ports unbuffered
     - -0.92
     - 111
   * - one-hot pointer, ports buffered by the default cell
     - -0.63
     - 141
   * - bypass term of its own, test mode timed apart
     - -0.51
     - 110
   * - port buffers buf_4
     - 0.231
     - 109
   * - three-bit pointer decoded one-hot
     - -0.24
     - 152
   * - bypass kept apart in synthesis (this netlist)
     - 0.283
     - 147

Logic bench and planted fault
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vinca.toml dwa_logic --corner tt_027C_1v80`` gave dwa_logic.errors 0 in 4.2 s wall (4.5 CPU-s), so dwa_bench is met. The testbench checks 1025 captures: every count and 200 random codes with dem_en low, directed and 400 random codes with the rotation, each of the eight pointer states written into the register with the rotation on, test_select raised and dropped, off asserted in both phases with the clock stopped and running, and dem_en dropped again. The reference walks the cells one by one from its own pointer, and the cell uses of every run of captures between two clears of the pointer must lie within one use of each other.

The planted fault tests/faults/dwa_pointer_short.patch, applied with ``patch -p1`` to a copy of the RTL, testbench and measurements made by ``git archive``, gave 1005 errors, so dwa_bench is missed. Four more slips tried the same way were caught as well: the pointer held instead of cleared while bypassed (661 errors), dem_en taken on the rising edge (261), test_select left out of the bypass (31) and state 7 left undecoded (37). ``signoff run signoff/vinca.toml --only faults`` was started once and stopped after seven minutes, because it runs every spec row on a clean copy first.

Rotation on transistors
~~~~~~~~~~~~~~~~~~~~~~~

``signoff sim signoff/vinca.toml dwa_cells --corner tt_027C_1v80`` (1 min 24 s wall, cpu_s 78.8) runs the decoder, the routed vinca_dwa and the extracted vinca_driver_row with the array's unary switches as gate load. Eleven codes are captured: one before the enable register has taken dem_en, seven rotated with counts 5, 3, 7, 3, 0, 4 and 6, and three after dem_en has fallen. Every capture gave the reference's cell set, every unary cell was used 4 times in the rotated run, and no pair was left between the rails, so dwa_rotation is met with errors 0. On the one-hot netlist, a first sequence of 19 captures (14 rotated, each cell used 7 times) gave the same result with cpu_s 119.6, and the sequence above cpu_s 74.7.

The same bench at the other corners, not judged, gave errors 0 and four uses of every cell at each of them: ss_n40C_1v62 and ff_085C_1v98 (cpu_s 74.2 and 75.5), and at the crossings of sweeps/vinca_crossings.toml ss_n40C_1v98, ff_085C_1v62, ss_n40C_1v62_rclow and ff_085C_1v98_rchigh (``signoff sim sweeps/vinca_crossings.toml dwa_cells`` with ``-j 2``, 2 min 56 s wall, cpu_s 89.9, 72.0, 87.9 and 82.1).

Macro with the rotation
~~~~~~~~~~~~~~~~~~~~~~~

With dem_en low the macro is logically the one before, and the drivers retime the later thermometer. ``signoff sim signoff/vinca.toml settle --corner tt_027C_1v80`` gave settle_ns 2.382 (2.37 in the CI run of 9fd5836), idd_ma 2.276 (2.218), settle_differential_ns 1.540 (1.53) and glitch_back_pvs 0.840 (0.91). The 0.06 mA more of supply current is the clock tree and registers of vinca_dwa. The run took 5 min 27 s wall and 327 CPU-s, against 181 s for the same bench before (CPU of the drawn path above). On the one-hot netlist of 1080 transistors it gave settle_ns 2.380 and idd_ma 2.270 in 272 CPU-s.

The wake bench takes macro_without_sequencer, whose vinca_core holds vinca_dwa, so the leakage of vinca_dwa in power-down, with its registers cleared by off and the decoder's outputs on its inputs, is part of the macro that the bench simulates. ``signoff sim signoff/vinca.toml wake --corner ff_085C_1v98`` (16 min wall, cpu_s 953, against 483 s in the CI run of 9fd5836) gave wake_ns 16.41 (16.37) and ipd_ua 0.0679 uA (0.0523), of which 0.0659 uA into vddd and 0.0090 uA the sequencer's, so vinca_dwa leaks about 0.016 uA at the corner of the supply_powerdown row (5 uA).

Spectrum with the rotation
~~~~~~~~~~~~~~~~~~~~~~~~~~

The tone bench's record (256 updates, 3 cycles, 1.172 MHz) under mismatch, with dem_en low and high: ``signoff sim signoff/vinca.toml tone_fixed --corner tt_027C_1v80 --seed 1 --samples 2 -j 1 --out build/signoff/tone_dem_low`` and the same for tone_dem into build/signoff/tone_dem_high, both at once (40 min 51 s wall for the first). The samples are seeds 10001 and 10002. The two benches simulate the same netlist and differ only in the level of dem_en, so each seed is the same mismatch in both. ngspice draws mismatch in netlist order, so a sample of the tone deck is not the realisation of the linearity deck's sample of the same seed, and the new cells of vinca_dwa, which come before the drivers and the array in vinca_core, moved every draw after them.

.. list-table::
   :header-rows: 1

   * - Figure
     - dem_en low, 10001
     - dem_en low, 10002
     - dem_en high, 10001
     - dem_en high, 10002
   * - SFDR, settled levels (dBc)
     - 58.57
     - 59.91
     - 58.18
     - 59.76
   * - h2 and h3, settled levels (dBc)
     - -80.41, -69.09
     - -68.21, -61.45
     - -81.20, -64.21
     - -80.59, -64.21
   * - SFDR, period means (dBc)
     - 61.83
     - 57.63
     - 53.53
     - 53.41
   * - h2 and h3, period means (dBc)
     - -76.98, -62.01
     - -71.45, -57.63
     - -78.38, -53.53
     - -74.97, -53.41
   * - vbn and vbc excursion (mV)
     - 0.105, 2.23
     - 0.103, 2.04
     - 0.203, 6.74
     - 0.198, 7.16
   * - cpu_s
     - 1306
     - 1135
     - 1312
     - 1309

An exact staircase gives 58.90 dBc, h2 -84.25 and h3 -62.88 dBc on this record. With the rotation the settled h2 and h3 no longer depend on the draw: seed 10002's h2 falls from -68.21 to -80.59 dBc and its h3 from -61.45 to -64.21 dBc, and both seeds give the same h3 within 0.01 dB. The settled SFDR stays at the staircase's own, set by bin 115 or 81. The period means lose 4 to 8 dB of SFDR instead, to an h3 of -53.5 dBc. The rotation moves more cells at each update than the thermometer does, and the switching transients, which the means hold, grow with it; vbc moves three times as far. The tone_sfdr row (50 dBc) would still be met with dem_en high on these draws, with 53.41 dBc.

Before the pointer was made binary, the first run with dem_en high kept every unary cell off (Design notes, Data-weighted averaging), and the first run with dem_en low, the nominal tone bench on the one-hot netlist, gave 58.90 dBc settled and 59.27 dBc from the means, the figures of the CI run, in 961 CPU-s against 614 s before.


CPU
~~~

.. list-table::
   :header-rows: 1

   * - Run
     - CPU
   * - dwa_logic
     - 4.5 s
   * - flow_dwa
     - 107 s
   * - dwa_cells, tt_027C_1v80
     - 79 s
   * - The vinca_dwa flow in ``make flow``
     - about 100 s
   * - settle, tt_027C_1v80, with vinca_dwa against without
     - 327 s against 181 s
   * - tone at tt_027C_1v80, one mismatch sample with dem_en low, against the nominal run without vinca_dwa
     - 1135 and 1306 s against 614 s
   * - wake, ff_085C_1v98, with vinca_dwa against without
     - 953 s against 483 s

The new benches of CI, dwa_logic, flow_dwa and dwa_cells at tt_027C_1v80, take about 3.2 CPU-minutes, and the vinca_dwa flow in ``make flow`` about 1.7 more. With vinca_dwa in every whole-macro bench, those benches grow by 80 to 100%, so the benches that hold dem_en low and read settled levels, the wake or the power-down current now wire the thermometer past it (Integration of the rotation).

Integration of the rotation
~~~~~~~~~~~~~~~~~~~~~~~~~~~

With vinca_dwa in every whole-macro bench the CI run was estimated at 165 to 185 CPU-minutes. The ramp, wake, wake_sequence and tone benches now take macro_without_rotation of the bench fixture, whose core is vinca_core less its xdwa line with the drivers on t1 to t7 (a pytest case compares the two line by line), and the wake bench adds vinca_dwa's leakage in power-down from benches/logic_leakage.sp, beside the sequencer's (Design notes, Simulation time). settle keeps vinca_dwa. Runs by hand on the netlists of f09b966 and 06d2e2c (the same netlists), each ``signoff sim signoff/vinca.toml BENCH --corner tt_027C_1v80`` while two to four other runs shared the machine:

.. list-table::
   :header-rows: 1

   * - Bench
     - Netlist
     - Figures
     - Wall, CPU
   * - wake
     - macro_without_rotation, leakage of both routed blocks from their own run
     - wake_ns 16.817 (16.82 in the CI run of 1d7ff2c), ipd_ua 0.00319, of which ipd_sequencer_ua 0.00089 and ipd_rotation_ua 0.00130
     - 9 min 0 s, 540 CPU-s (cpu_s 531)
   * - settle
     - vinca_core with vinca_dwa
     - settle_ns 2.382, idd_ma 2.276, settle_differential_ns 1.540, glitch_back_pvs 0.840, 22380 iterations (20003 in the CI run of 1d7ff2c)
     - 5 min 44 s, 345 CPU-s
   * - rate_dem_low (``make dwa-figures``)
     - vinca_core with vinca_dwa, busy codes, dem_en low
     - total 1.0734 mA at 10 MHz and 1.6272 mA at 100 MHz (vdda 0.98118, vddd 0.61523 mA, iref 30.775 uA), vddd 6.152 pC an update
     - cpu_s 777
   * - rate_dem_high (``make dwa-figures``)
     - the same, dem_en high
     - total 1.0923 mA at 10 MHz and 1.8160 mA at 100 MHz (vdda 0.98118, vddd 0.80408 mA), vddd 8.041 pC an update
     - cpu_s 818

The two rate benches ran at once on 06d2e2c. The busy pattern at 100 MHz took 1.599 mA on ea67d9d, before vinca_dwa entered the macro (Datasheet figures), so its bypass and clock add 0.028 mA with dem_en low, and the rotation 0.189 mA more with it high. The tone runs of ``make dwa-figures`` are those of Spectrum with the rotation above, made by the same commands.

``signoff sim signoff/vinca.toml settle --corner tt_027C_1v80,ss_n40C_1v62 -j 2`` on 8e6aef6, settle as a command that keeps vinca_dwa at tt_027C_1v80 only: at tt settle_ns 2.3816, idd_ma 2.2761 and glitch_back_pvs 0.840, equal to the run with vinca_dwa above (cpu_s 287, beside one other run); at ss settle_ns 3.0695, idd_ma 2.042 without vinca_dwa, glitch_back_pvs 1.912, cpu_s 142, against settle_ns 3.0685 with vinca_dwa in 353 s in the CI run of 8a9fb70.

Falling code at the driver
--------------------------

The runs that found and mended the slow write of a falling d into the driver's master latch (Design notes, Driver and decoder). "Before" is the driver of fbcb1b8 with the benches as they stood while the change was made, which differ from those of 133caad where noted, and "after" is the tree of 89f2dd3. Each is ``signoff sim`` with one ngspice thread a run, several runs sharing the machine.

Driver setup
~~~~~~~~~~~~

``signoff sim signoff/vinca.toml driver_setup --corner tt_027C_1v80,ss_n40C_1v62,ff_085C_1v98 -j 3``, the schematic driver with d from a buf_2 and clk from a clkbuf_4 into an MSB pair's gates. Setup is the least d-to-clk time at which the clock-to-crossing delay stays within 10% of its value with 2.5 ns of lead, for each edge of d; the window closes at the largest d-to-clk time whose edge the pair does not take at that clock edge. The runs before took an earlier form of the deck, which stepped 96 leads from 2.5 ns down to 0.125 ns and printed no closing figure; each setup below lies inside that search.

.. list-table::
   :header-rows: 1

   * - Corner
     - Before: setup, rising and falling d (ps)
     - After: setup, rising and falling d (ps)
     - After: window closes before the edge, rising and falling d (ps)
     - Clock to crossing (ns)
   * - tt_027C_1v80
     - 235, 396
     - 97, 141
     - 72, 90
     - 0.350
   * - ss_n40C_1v62
     - 428, 1526
     - 182, 219
     - 108, 169
     - 0.575
   * - ff_085C_1v98
     - 179, 326
     - 92, 121
     - 42, 71
     - 0.292

At the crossings, after (``signoff sim sweeps/vinca_crossings.toml driver_setup testmode_cells --corner ss_n40C_1v98,ff_085C_1v62,ss_n40C_1v62_rclow,ff_085C_1v98_rchigh -j 4``, 3 min 17 s wall, 12.4 CPU-min for the eight runs): 97 and 136 ps at ss_n40C_1v98, 121 and 172 ps at ff_085C_1v62, 182 and 219 ps at ss_n40C_1v62_rclow, 92 and 121 ps at ff_085C_1v98_rchigh, the window closing 42 to 169 ps before the edge. The four driver_setup runs took about 1.6 CPU-min each, the total less the cpu_s of testmode_cells.

At ss_n40C_1v62, with d falling 1.5 ns before the clock (a copy of the deck run by hand), the old driver's data_n crossed half the supply 0.86 ns after d, while the keeper's nfet sank 53 uA of the pull-up's 57 uA, and master_a fell 0.05 ns before the clock edge. With the new inverters the pull-up gave 180 to 190 uA, and data_n crossed 0.13 ns and master_a 0.23 ns after d.

Test-mode capture
~~~~~~~~~~~~~~~~~

``signoff sim signoff/vinca.toml testmode_cells --corner ss_n40C_1v62``: the sequencer's codes 0, 254, 255, 31, 31, 32, 31, 255, 31, 31, 224, 0, 0 from dfrtn_1 registers on the routed sequencer's clock tree, vinca_pd's clock gates, the test mux and decoder, the routed vinca_dwa and the extracted driver row into the switch gates, tester clock 100 MHz with a high time of 5.19 ns.

.. list-table::
   :header-rows: 1

   * - Run
     - Wrong captures
     - Last driver input before clk_cells (ns)
     - CPU
   * - before, ss_n40C_1v62 (the bench printed no input_hold_ns yet)
     - 4: 255 to 31 and 32 to 31 read 63 (twice and once), 224 to 0 read 32, t1 one update late
     - 2.83
     - 81 s
   * - before, ss_n40C_1v62, 50% duty (a copy of the run folder with the clock's high time at 5 ns, by hand)
     - 0; u1 fell 3.00 ns before clk_cells, data_n of t1 crossed 1.71 ns after it and master_a 56 ps before the edge
     - 3.00
     -
   * - before, ss_n40C_1v62, the same stimulus through the whole vinca_core with the extracted array and vinca_load (by hand)
     - 4, the same captures
     - 2.83
     -
   * - after, ss_n40C_1v62
     - 0
     - 2.84
     - 99 s
   * - after, tt_027C_1v80 and ff_085C_1v98 (``--corner tt_027C_1v80,ff_085C_1v98 -j 2``)
     - 0, 0
     - 3.58, 3.93
     - 73, 69 s
   * - after, the four crossings above
     - 0 at each
     - 3.60 (ss_n40C_1v98), 3.64 (ff_085C_1v62), 2.84 (ss_n40C_1v62_rclow), 3.93 (ff_085C_1v98_rchigh)
     - 77 to 97 s

The first driver input moves at least 5.6 ns after each capture edge, because seq leaves falling-edge registers. From seq to the last driver input the path took 1.65 ns at ss_n40C_1v62 (seq7 to u1 at the step 255 to 31, before), so with 0.22 ns of driver setup the share of 3 ns that flow/vinca_testseq.sdc gives the mux and decoder holds with about 1.1 ns to spare.

``make testmode-ramp`` on 89f2dd3 (``signoff sim signoff/vinca.toml testmode_ramp --corner tt_027C_1v80,ss_n40C_1v62 -j 2``, 4 min 29 s wall, 8.7 CPU-min), with 9 fF on the binary decoder outputs: 0 errors at both corners, setup_margin_ns 4.151 and 3.654, the 4.15 and 3.65 ns recorded before.

Input window
~~~~~~~~~~~~

``make input-window`` on 89f2dd3 (5 min 16 s wall, 14.6 CPU-min at three runs at once), schematic vinca_pd and decoder, routed vinca_dwa and extracted driver row: d on the pins 1 ns (early) and 5 ns (late) after the rising edge of clk, 24 captures, dem_en low, then high from the third capture to the sixteenth, then low. All seven cells fall to none with the pointer at 0, 1, 3, 6 and 4, and three times in the fixed order. The first capture is not judged. Setup is the least time from the last driver input crossing to the capture edge after it, hold the least time from a capture edge to the first crossing after it; with the rotation the pointer moves on the capture edge, so the cells move then too.

.. list-table::
   :header-rows: 1

   * - Run
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
   * - early: wrong captures, setup, hold (ns)
     - 0, 8.08, 0.85
     - 0, 7.43, 0.84
     - 0, 8.37, 0.61
   * - late: wrong captures, setup, hold (ns)
     - 0, 4.06, 0.83
     - 0, 3.40, 1.40
     - 0, 4.37, 0.65
   * - CPU (cpu_s), early and late
     - 145, 148
     - 154, 163
     - 134, 129

Before, the late bench with a shorter sequence (the pointer at 0 and 1 only when all cells fall) gave 0 wrong captures and 3.48 ns at ss_n40C_1v62, and the same stimulus through the whole vinca_core gave the same; the old driver needed about 1.7 ns there.

Driver row and vinca_dwa
~~~~~~~~~~~~~~~~~~~~~~~~

- ``make layout`` and ``signoff run signoff/vinca_driver_row.toml`` on 89f2dd3's driver: the row is still 111.40 x 67.08 um, since the wider inverters fit their rows, DRC and LVS pass, driver_skew 8.42, 11.91 and 8.10 ps at tt, ss and ff, the planted via fault caught (SIGNOFF PASS, 50 s wall).
- Input of one driver of the extracted row, the charge into t1 and b0 for a 1.8 V step at tt_027C_1v80 with clk low, by hand: 8.8 and 9.3 fF.
- ``make flow`` on 89f2dd3, vinca_dwa with its outputs timed into 25 fF: 147 cells, 1211.2 um2 without taps, 1402 transistors, 0 violations, setup slack 0.237 ns (slow, functional), hold slack 0.452 ns (fast, functional), test-mode setup slack 0.347 ns (slow). The sequencer's netlist and figures did not change.

The iref pin and pd before bias-ready
-------------------------------------

``signoff sim signoff/vinca.toml rejection --corner CORNER`` on a7b4698 at tt_027C_1v80, ss_n40C_1v62 and ff_085C_1v98, and at ss_n40C_1v62 with ``--at vdd=1.98``, one run at a time with nothing else running, about 6 s wall each. The bench holds the extracted array and mirror, vinca_pd and the loads as schematics, and the fixture's w=16 l=2 reference on the bench supply. The four rejection figures of each corner are those of 374c335 (Datasheet figures).

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
     - ff_085C_1v98
     - ss_n40C_1v62, vdd 1.98
   * - iref_pin_v
     - 1.3031
     - 1.3451
     - 1.2464
     - 1.3713
   * - iref_pin_ua
     - 30.777
     - 29.843
     - 31.005
     - 30.896
   * - iref_switch_v
     - 0.024492
     - 0.031335
     - 0.023284
     - 0.038155
   * - iref_source_margin_v
     - 0.20219
     - 0.016844
     - 0.41209
     - 0.35068
   * - rejection: vdda_code_128_db, vdda_code_255_db
     - 108.12, 53.181
     - 102.13, 48.048
     - 102.03, 52.673
     - 104.36, 56.278
   * - rejection: vddd_code_128_db, vddd_code_255_db
     - 93.936, 38.94
     - 94.2, 38.028
     - 93.871, 40.188
     - 92.611, 38.382

The w=4 l=2 reference's 27.1 uA at ss_n40C_1v62 (pin at 1.24 V) is from the first-cut circuit of 850c84e, with R1 of res_high_po at L=11 in a schematic mirror, and was not repeated. We have not traced the 0.1 V between that pin voltage and today's 1.345 V.

``signoff sim signoff/vinca.toml pd_sequence --corner tt_027C_1v80,ss_n40C_1v62 -j 2`` on df0d5d8 (schematic vinca_pd and kit cells, extracted mirror), beside no other run, 24 min 3 s wall, 45 min 4 s user and 2 s system. pd is high from supply-up, released at 6 us for 200 ns, released at 12 us and raised again after 50 ns while the lines are being reconnected, and released at 18 us.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt_027C_1v80
     - ss_n40C_1v62
   * - off_before_ready_v, off_short_wake_v, off_reconnect_v
     - 0.00039, 0.00039, 0.00039
     - 0.00025, 0.00025, 0.00025
   * - open_reconnect_v
     - 0.00020
     - 0.00012
   * - first_ready_us, short_ready_us, late_ready_us
     - 3.2643, 3.2366, 3.2366
     - 3.6566, 3.6601, 3.6601
   * - short_reconnect_ns, late_reconnect_ns
     - 142.92, 142.92
     - 196.05, 196.05

off, which forces the cells off, and open, which opens the iref path, stay at 0 V through every pd that comes while bias-ready is low; the pd raised during reconnection is acted on as bias-ready rises, when the lines are isolated within 1.2 ns of it (iso3 against ready3).
