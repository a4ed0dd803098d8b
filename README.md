# vinca-steer

vinca-steer is an 8-bit segmented current-steering DAC hard macro for SKY130, built at transistor level. It updates at 100 MS/s and steers 1 mA full scale between two outputs, each loaded by 400 ohm of res_high_po to vdda and 1 pF. The three MSBs drive seven unary cells of 32 units through a thermometer decoder, and the five LSBs drive binary cells of 16, 8, 4, 2 and 1 units. Every cell is a group of cascoded NMOS unit sources behind one NMOS differential switch pair, and one latched driver a cell retimes the code so that all twelve pairs move on the same clock edge.

In power-down the cells are forced off and the bias mirror stops, while the gates of the whole array are held on isolation switches. On release the array restarts from its held bias instead of recharging about 10 pF from the 31.25 uA reference, which is how the macro wakes within 200 ns.

## Block diagram

```
 d[7:0] ──┐                      t[7:1] ┌───────────┐ u[7:1] ┌──────────────┐ tp/tn[7:1] ┌─────────────────────┐ outp ─┬─ 400 ohm ─ vdda
          ├─ mux ─ vinca_decoder ───────┤ vinca_dwa ├────────┤ 12 x         ├────────────┤ vinca_array         │       └─ 1 pF
 seq[7:0]─┘  (test_en)          │       └─────┬─────┘        │ vinca_driver │            │ 255 units, dummies  │ outn ─┬─ 400 ohm ─ vdda
                                │ b[4:0]   dem_en            │ retime, off  │ bp/bn[4:0] │ 12 switch pairs     │       └─ 1 pF
                                └────────────────────────────┤              ├────────────┤                     │
 clk ── clock gate (vinca_pd) ───────────────────────────────┤              │            └──────────┬──────────┘
                                                             └──────────────┘                       │
 iref ── series switch ── vinca_bias ── vbn_m, vbc_m ── isolation (vinca_pd) ── vbn, vbc ────────────┘
 pd ──── vinca_pd ── off, clock gate, iref switch, isolation, ready
```

| Cell | View | Function |
|---|---|---|
| vinca_bias | xschem; layout drawn in Magic by layout/vinca_bias.tcl from its own tables | Cascode mirror fed at iin by 8 x I_unit, reference of 8 unit sources and cascodes of the array's size in a common-centroid group with 16 dummies, makes vbn_m and vbc_m; 23.2 x 32.6 um |
| vinca_array | SPICE typed out by scripts/gen_array.py; layout drawn in Magic by layout/vinca_array.tcl from its own tables, which it checks against that netlist | 255 unit sources and cascodes, each its own instance, in a 16 x 16 common-centroid matrix with a ring of dummies, and 12 switch pairs at the driver row's 9.1 um pitch; 17271 um2 |
| vinca_driver | xschem | Master-slave retiming on the rising clock edge, high-crossing output stage, asynchronous force-off |
| vinca_driver_row | SPICE, hand-written; layout drawn by layout/vinca_driver_row.tcl in Magic, which takes the devices of the vinca_driver netlist and places them from fixed tables | The twelve drivers t1 to t7 and b0 to b4 side by side at a pitch of 9.1 um, their outputs on metal3 at the top edge, clk_cells through an equal-length tree and off on a bus from the bottom; 111.4 x 67.1 um |
| vinca_decoder | SPICE of sky130_fd_sc_hd cells | Test mux, 3-to-7 thermometer decoder, delay-matched binary bits |
| vinca_pd | xschem | iref series switch, isolation of vbn and vbc, force-off, clock gates that open and close only in the low phase of clk, bias-ready timing |
| vinca_load | SPICE | The specified output load, for benches |
| vinca_dwa | SystemVerilog, hardened by the kit's stock OpenROAD flow and typed out by scripts/routed_to_spice.py as SPICE of sky130_fd_sc_hd cells | Data-weighted averaging: with dem_en high, rotates which of the seven unary cells a code turns on, between the decoder's thermometer and the drivers |
| vinca_testseq | SystemVerilog, hardened by the kit's stock OpenROAD flow and typed out by scripts/routed_to_spice.py as SPICE of sky130_fd_sc_hd cells | Test sequencer: the code ramp and the dwells on each major carry |
| vinca_dac | SPICE, hand-written | The macro: vinca_testseq beside vinca_core, the parent of the other cells, vinca_dwa among them. Benches in which test_en stays low, where the sequencer does not act, take vinca_core with seq tied low. The ramp, wake, wake_sequence and tone benches, which hold dem_en low and read settled levels, the wake or the power-down current, also wire the thermometer past vinca_dwa (macro_without_rotation in benches/fixture.spice, checked line by line against vinca_core by pytest), and so does settle at ss_n40C_1v62 and ff_085C_1v98; settle keeps it at tt_027C_1v80, so that supply_active counts it. The wake bench adds the leakage of the routed sequencer and rotation, as the macro holds them in power-down, from a run of their own at the same corner |

## Ports

| Port | Direction | Description |
|---|---|---|
| d[7:0] | in | Code, offset binary, captured on the rising edge of clk |
| clk | in | 100 MHz update clock |
| pd | in | Power-down, high active, asynchronous. Takes effect once bias-ready is high (datasheet, Power-down) |
| test_en | in | Selects the sequencer code in place of d. Taken on the falling edge of clk, so it may change in either phase |
| dem_en | in | Rotates the unary cells (data-weighted averaging) when high. Taken on the falling edge of clk, so it may change in either phase; bypassed in test mode and cleared in power-down |
| rst_n | in | Asynchronous reset of the sequencer |
| done | out | Sequencer finished, high from the end of the last dwell until rst_n is asserted |
| iref | in | 31.25 uA into the pin from a PMOS source, opened in power-down. The pin sits at 1.25 to 1.37 V over the corners run, so the source needs its compliance up to 1.37 V (rejection bench on a7b4698, extracted mirror, schematic vinca_pd; datasheet, Static transfer) |
| outp, outn | out | outp carries code x I_unit and outn (255 - code) x I_unit, with I_unit = 3.906 uA |
| vdda, vddd, vss | supply | Analog and digital 1.8 V supplies and ground. The loads return to vdda |

## Results

Figures from the clean-clone `.ci/run` of commit 89f2dd3 (the CI run) unless the Run column names another; the runs of e78e284 and 29a32a1 gave every figure equal. Every whole-macro bench simulates the three drawn blocks (vinca_array, vinca_driver_row and vinca_bias) as drawn and extracted by Magic (capacitance only), which the Netlist column calls extracted; vinca_pd, vinca_decoder and the loads are schematic netlists, and the wake bench holds the routed sequencer as kit-cell transistors. The linearity bench takes the extracted array and mirror. Where a row holds one corner, the other corners come from the same runs and are marked (not judged). Recorded runs (in doc) has every run in full, and the datasheet (doc) gives the curves.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Netlist | Run | Status |
|---|---|---|---|---|---|---|---|
| dnl, linearity bench, worst of 20 seeds | 0.5 LSB | 0.192 | 0.229 | 0.171 | extracted array and mirror | CI | met |
| inl, linearity bench, worst of 20 seeds | 1 LSB | 0.165 | 0.197 | 0.148 | extracted array and mirror | CI | met |
| dnl of signoff/vinca_array.toml, 20 seeds | 0.5 LSB | 0.184 | 0.219 | 0.165 | extracted array, schematic mirror | CI | met |
| driver_skew of signoff/vinca_driver_row.toml | 30 ps | 8.42 | 11.91 | 8.10 | extracted row | CI | met |
| unit_current of signoff/vinca_bias.toml | 0.5% | 0.013 | 0.010 | 0.018 | extracted mirror | CI | met |
| settling, worse output, major carry (settle) | 5 ns | 2.37 | 3.07 | 2.29 | extracted, vinca_dwa at tt only | CI | met |
| wake into mid-scale after 10 us of pd (wake) | 200 ns | 16.81 | 18.15 | 16.35 | extracted, leakage of the routed sequencer and vinca_dwa | CI | met |
| wake_fast, stretch | 100 ns | 16.81 | 18.15 | 16.35 | extracted, leakage of the routed sequencer and vinca_dwa | CI | met |
| supply_active (settle) | 3 mA | 2.289 | 2.052 (not judged, without vinca_dwa) | 2.619 (not judged, without vinca_dwa) | extracted, vinca_dwa at tt | CI | met |
| supply_powerdown (wake) | 5 uA | 0.0030 (not judged) | 0.0133 (not judged) | 0.0660 | extracted, leakage of the routed sequencer and vinca_dwa | CI | met |
| function_typical, ramp INL | 1 LSB | 0.023 | | | extracted | CI | met |
| function, ramp INL | 1 LSB | 0.023 | 0.006 | 0.051 | extracted | CI | met |
| model_agreement, model bench | 0.25 LSB | 0.0023 | | | model fitted from the extracted array and mirror | CI | met |
| sfdr, model, worse of seeds 1 and 2 | 50 dBc | 68.21 | | | model fitted from the extracted array and mirror | CI | met |
| sfdr_high, stretch | 56 dBc | 68.21 | | | model fitted from the extracted array and mirror | CI | met |
| testmode_bench, testmode_reset | 0, 0 | 0, 0 | | | RTL in Icarus | CI | met |
| flow_routed, flow_setup, flow_hold (worst of the slow and fast Liberty corners) | 0, 0 ns, 0 ns | 0, 0.195, 0.156 | | | routed | CI | met |
| wake_sequence, project row | 200 ns | | 18.11 | | extracted | CI | met |
| tone_sfdr, project row, transistor spectrum at 1.172 MHz | 50 dBc | 58.90 | 58.90 (not judged) | 58.91 (not judged) | extracted, thermometer wired past vinca_dwa | tt: CI; ss, ff: the commands of `make tone`, c9dc017 | met |
| testmode_ramp, project row, decoder codes missed | 0 | 0 | 0 | | routed sequencer, schematic decoder | tt: CI; ss: `make testmode-ramp` on 89f2dd3 | met |
| release_phases, project row, errors with pd released at five phases of clk | 0 | 0 (not judged) | 0 | 0 (not judged) | schematic pd, decoder and drivers | ss: CI; tt, ff: f226bcc | met |
| testmode_phases, project row, errors with test_en moved at five phases of clk | 0 | 0 (not judged) | 0 | 0 (not judged) | schematic pd, decoder and drivers, routed sequencer | ss: CI; tt, ff: f226bcc | met |
| testmode_capture, project row, test-mode captures off the sequencer's code, tester high time 5.19 ns at 100 MHz | 0 | 0 (not judged) | 0 | 0 (not judged) | registers of the sequencer's cells, schematic pd and decoder, routed vinca_dwa, extracted driver row | ss: CI; tt, ff: 89f2dd3 | met |
| model_ramp, project row, model against the ramp's settled levels | 0.25 LSB | 0.045 | 0.031 (not judged) | 0.105 (not judged) | model fitted from the extracted array and mirror, extracted ramp | CI | met |
| model_bench, project row, errors of the model's own Icarus bench | 0 | 0 | | | model with the sequencer and rotation RTL | CI | met |
| dwa_bench, project row, errors of the rotation RTL's Icarus bench | 0 | 0 | | | RTL in Icarus | CI | met |
| dwa_routed, dwa_setup, dwa_hold, project rows (worst of the slow and fast Liberty corners) | 0, 0 ns, 0 ns | 0, 0.237, 0.452 | | | routed | CI | met |
| dwa_rotation, project row, captures off the rotation | 0 | 0 | 0 (not judged) | 0 (not judged) | schematic decoder, routed vinca_dwa, extracted driver row | tt: CI; ss, ff: f2bf268 | met |
| function_mismatch, ramp INL, 2 samples of seed 7 | 1 LSB | | 0.189 | 0.148 | first drawn array, others schematic | `make mismatch`, b1d338b | met |
| ramp_dnl_mismatch, 2 samples of seed 7 | 0.5 LSB | | 0.143 | 0.107 | first drawn array, others schematic | `make mismatch`, b1d338b | met |
| settling_mismatch, 2 samples of seed 7 | 5 ns | | 3.18 | 2.17 | first drawn array, others schematic | `make mismatch`, b1d338b | met |

Every configuration ends in SIGNOFF PASS in the CI run, and every planted fault is caught: three of the array's, one of the driver row's, one of the mirror's, the sequencer's and the rotation's. signoff/pending holds the make_mismatch row, a limit of the sign-off tool that no CI check reads, and tone_harmonics, an aim of the transistor spectrum that is not met. The mismatch rows were not run again on the drawn path.

Other figures of the CI run, not judged by a row:

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 |
|---|---|---|---|
| Differential settling, settle_differential_ns | 1.52 ns | 2.06 ns | 1.48 ns |
| Output time constant, tau_ns | 0.49 ns | 0.61 ns | 0.38 ns |
| Glitch impulse at 127 to 128 and back, differential, glitch_pvs and glitch_back_pvs | -0.22, 0.85 pV s | 0.79, 1.73 pV s | -0.65, 0.54 pV s |
| MSB common node, lowest through the major carry | 0.946 V | 0.707 V | 1.189 V |
| Ramp DNL, dnl_lsb | 0.003 | 0.002 | 0.006 |
| Full-scale output current (ramp) | 0.981 mA | 0.951 mA | 0.988 mA |
| Full-scale gain error against the mirror's input, sigma over 20 seeds (linearity) | 0.28% | 0.33% | 0.25% |
| Power-down current into vdda, vddd and iref (wake, with the leakage of the routed sequencer and vinca_dwa) | 0.0002, 0.0028, 0.0000 uA | 0.0002, 0.0132, 0.0000 uA | 0.0020, 0.0639, 0.0001 uA |
| Leakage of the routed sequencer and vinca_dwa in power-down, ipd_sequencer_ua and ipd_rotation_ua | 0.0009, 0.0013 uA | 0.0006, 0.0009 uA | 0.0090, 0.0158 uA |
| Held vbn, 50 ns after release, against its final value | 0.04 mV | 0.04 mV | 0.06 mV |
| Held vbc, 50 ns after release, against its final value | 4.5 mV | 3.5 mV | 5.7 mV |
| Tone bench: SFDR of the update-period means, h3 settled and of the means, vbn and vbc excursion | 59.23 dBc, -64.11 and -59.23 dBc, 0.10 and 1.99 mV | | |
| Model delay, time constants onto and off, and fitted load (model bench, through the drawn driver row) | 0.685 ns, 0.490 and 0.530 ns, 400.15 ohm | | |
| Tester clock allowed by the seq path (flow bench) | 104.1 MHz at 50% duty, or 51.9% duty at 100 MHz | | |

The wake is measured from the falling edge of pd, and the clock gate opens only after the next falling edge of clk, so about 10 ns of the wake is the wait for a whole clock pulse. The glitch impulse grew with the drawn blocks and the new clock gates (0.11 pV s back from 128 at tt_027C_1v80 before, 0.52 pV s with every block a schematic and 0.91 pV s extracted, settle runs on f226bcc in Recorded runs, and 0.84 to 0.85 pV s with vinca_dwa in the thermometer path in the CI runs of 1546815 and 89f2dd3); we have not traced which timing moved it. At the outer carries it reaches 6 to 9 pV s (datasheet, Dynamic performance). The crossings of the ranges, the retention of the held bias and the mismatch runs are in Recorded runs and predate the drawn path. At ff_085C_1v98 the macro woke within 200 ns after up to 3 ms of power-down, and in about 0.82 us after a longer one (b1d338b).

## Drawn blocks

Three blocks are drawn in Magic by short Tcl scripts from fixed tables of their own geometry, and each has its own configuration of kind analog with DRC, netgen LVS, extraction, one row on the block alone and one planted layout fault. Every whole-macro bench of signoff/vinca.toml simulates all three extracted (capacitance only). Figures from the runs named in Recorded runs (The drawn analog path), on f226bcc; the CI run repeats them.

| Block | Size, area | Row of the block alone | Planted fault |
|---|---|---|---|
| vinca_array | 109.2 x 157.8 um, 17271 um2 | dnl, 20 seeds at each corner | array_vbc_contact_height and array_last_row_dropped caught by LVS, array_transposed_drain by the script's netlist check |
| vinca_driver_row | 111.40 x 67.08 um, 7472.7 um2 | driver_skew between the twelve pairs: 8.42, 11.91 and 8.10 ps at tt, ss and ff (CI run of 89f2dd3, with the input inverters at 3 and 1.5 um) | driver_row_clock_via, caught by LVS |
| vinca_bias | 23.20 x 32.60 um, 761.67 um2 | unit_current, 0.5% at most: 0.013, 0.010 and 0.018% | bias_cascode_contact_spine, caught by LVS |

![vinca_array as drawn by make layout](doc/plots/vinca_array_layout.png)

The array is a 16 x 16 matrix of unit sources and cascodes in a ring of dummies, above the twelve switch pairs. A metal1 vss plate covers every row from the vss contacts to over the cascode gates, and each common track runs on metal2 between two vss shields, so every unit has the same metal above it and no switching node reaches vbn or vbc except through the cascode.

| Figure | Value |
|---|---|
| Extracted wiring, vinca_array.wiring_fF | 2550 fF in 775 capacitors |
| Coupling into vbn and vbc from the common nodes, printed by `make coupling` | 6.6 fF and 18.5 fF; none from the switch gates or the outputs (147 fF and 31 fF on the first drawn array) |
| Ramp INL, extracted against every block a schematic | 0.034 and 0.027 LSB at tt, 0.031 and 0.004 at ss, 0.091 and 0.049 at ff |
| DRC, KLayout and Magic | 0 errors |
| LVS, netgen | match, 672 devices and 29 ports |
| Antenna check, Magic, run by `make layout` | 0 violations |
| Worst vss difference between unit sources at full scale, bounded in closed form by `make layout` with the two labelled metal4 bars at 0 V | 0.0074 mV typical, 0.0103 mV high resistance (budget 0.15 mV); at most 3.5e-5 LSB in any cell |
| Moments of every unary cell, printed by `make layout` | centroid at the array centre, mean x2 122.40 um2 and y2 982.60 um2 |
| DNL under a 2 mV threshold gradient at the edge, `make gradient` on the schematic array, f226bcc | 0.0008 (linear in x), 0.0022 (linear in y) and 0.019 LSB (quadratic) |

The switch pairs sit at the 9.1 um pitch of vinca_driver_row, centred under the array in the order t1 to t7, b0 to b4, so that the driver row abuts them from below with each driver's outputs under its pair's gate pins. Each pair has its two gate pins on metal2 on the bottom edge:

| Pin | Layer | x from the left edge of the pair's pitch |
|---|---|---|
| tpN, bpN (gate of the outp switch) | metal2, 0.4 um wide | 0.35 um |
| tnN, bnN (gate of the outn switch) | metal2, 0.4 um wide | 8.05 um |

The pitch of pair k (k = 0 for t1, 11 for b4) starts 9.1 k um from the left edge of the block. outp and outn leave on metal2 at the right edge, vbn (metal2) and vbc (metal3) at the top edge, and vss is both metal4 bars along the left and right edges.

![vinca_driver_row as drawn by make layout](doc/plots/vinca_driver_row_layout.png)

The driver row holds the twelve drivers side by side at the 9.1 um pitch, each one column of eight device rows with its nets on metal3 lanes. Its outputs leave at the top edge under the array's gate pins, clk_cells reaches every driver through a tree of equal length, and off comes on a bus from the bottom.

![vinca_bias as drawn by make layout](doc/plots/vinca_bias_layout.png)

The mirror's eight reference units are the array's unit source and cascode, in a common-centroid group with 16 dummies, beside the kit's res_high_po_0p35 cells of R1 and R2. The mismatch of the eight units moves full scale: the linearity bench prints the full-scale gain error against the mirror's input current, 0.26% sigma over the 20 seeds at tt_027C_1v80.

## Test sequencer

vinca_testseq steps the code for a production tester. Its clock is clk, gated in vinca_pd by test_en as taken on the falling edge of clk, so that entry and exit take effect in the low phase whatever the phase of test_en. While that registered enable is low the sequencer is held in reset. Every register moves on the falling edge, and seq holds each value until the next falling edge, so the rising edge between them captures it steady.

| Falling edges since the release of rst_n | seq | done |
|---|---|---|
| n = 0 to 255 | n | 0 |
| 256 + 32(k - 1) to 271 + 32(k - 1), for k = 1 to 7 | 32k - 1 | 0 |
| 272 + 32(k - 1) to 287 + 32(k - 1) | 32k | 0 |
| 480 and more | 0 | 1 |

A converter two bits finer than the DAC averages each 16-clock dwell, and the difference of the two averages at a carry, against the LSB from codes 0 and 255, is the DNL of that carry. rst_n clears seq and done at once, with the clock running or stopped, and is released 1 to 3 ns after a rising edge of clk.

seq leaves a falling-edge register and must reach the drivers 3 ns before the next rising edge, the share of the mux and decoder. In the routed block at ss_n40C_1v60 with the 5% derate and 0.2 ns of clock uncertainty it needs a low phase of at least 4.80 ns (flow bench in the CI run of 9fd5836, routed netlist timed by OpenSTA), so the tester clock may run up to 104.1 MHz at 50% duty, and at 100 MHz its duty cycle (high time) may be up to 51.9%. In the transistor run of testmode_ramp (routed sequencer, schematic decoder) the decoder outputs settle 4.15 ns (tt_027C_1v80, CI) and 3.65 ns (ss_n40C_1v62, `make testmode-ramp` on 89f2dd3) before the clock at the drivers. The row testmode_capture takes the steps of the sequence that turn cells off (255 to 31, 32 to 31, 224 to 0) from registers of the sequencer's cells through the schematic mux and decoder, the routed vinca_dwa and the extracted driver row, with the tester's longest high phase at 100 MHz (5.19 ns): at ss_n40C_1v62 every step is captured, the last driver input settling 2.84 ns before the clock against 0.22 ns of driver setup (CI).

## Data-weighted averaging

With dem_en high, vinca_dwa rotates which of the seven unary cells a code turns on: a code of n unary cells takes the n cells from a pointer onward, modulo 7, and moves the pointer past them, so every unary cell is used equally often. It adds no pipeline stage, since the pointer moves on the same rising edge of clk_cells at which the drivers capture. dem_en is taken on the falling edge of clk, test mode bypasses the rotation, and power-down clears the pointer, so the first code after a release starts from t1. With dem_en low the thermometer passes through a bypass term of its own, and the macro is logically the one without the rotation.

The RTL (rtl/vinca_dwa.sv) goes through the stock OpenROAD flow by the same script as the sequencer (flow/run.sh vinca_dwa), timed against the drivers' capture with the thermometer arriving after the mux and decoder: 6.1 ns into the 10 ns period in functional mode and 7.9 ns in test mode (flow/vinca_dwa.sdc and flow/vinca_dwa_test.sdc). Each cells output drives the input of a driver in the row, 9 fF with its lane, and is timed into 25 fF. The routed block is 147 kit cells, 1211.2 um2 without taps, typed out as 1402 transistors in vinca_core.

| Row (project's own) | Figure | Limit | Value (CI) |
|---|---|---|---|
| dwa_bench | errors of the self-checking Icarus bench of the RTL, 1025 captures | 0 | 0 |
| dwa_routed, dwa_setup, dwa_hold | violations and worst slack of the routed block, slow and fast corners, functional and test mode | 0, 0 ns, 0 ns | 0, 0.237, 0.452 |
| dwa_rotation | captures whose switch pairs differ from the rotation, decoder, routed vinca_dwa and drawn driver row on transistors at tt_027C_1v80 | 0 | 0, each unary cell on 4 times |

The planted fault dwa_pointer_short (the pointer advancing by one cell too few) is caught by dwa_bench. On the model, the rotation lifts the worst of 20 seeds from 64.48 to 68.13 dBc at ss_n40C_1v62. On transistors, under two mismatch draws at tt_027C_1v80, the settled levels' harmonics no longer depend on the draw, but the update-period means lose 4 to 8 dB of SFDR (53.4 to 53.5 dBc), because more cells switch each update, and the busy supply current rises from 1.627 to 1.816 mA (``make dwa-figures``; datasheet, Data-weighted averaging).

## Model

vinca_dac_model (rtl/vinca_dac_model.sv) is the real-number model of the macro, for Icarus, with every pin of vinca_dac. Each rising edge of clk takes the code, a clock-to-output delay later each output moves exponentially toward vdda less the load resistance times the current steered to it, with one time constant for the output that the cells turn onto and another for the one that they leave. The cell currents scale with iref against the reference at which they were fitted. The sequencer (rtl/vinca_testseq.sv) and the rotation (rtl/vinca_dwa.sv) are instances of their own RTL, with test_en and dem_en taken on the falling edge of clk as vinca_pd and vinca_dwa take them. In power-down the cells are off, so both outputs rise to vdda, and after the release the first edge is taken once the clock gate has opened; a power-down longer than the retention time holds the cells off for the recharge time after it. The model has no bias-ready: it acts on every pd at once, where the macro does not act on a pd until bias-ready is high, after supply-up or within a few microseconds of a release (datasheet, Power-down).

| Port | Direction | Description |
|---|---|---|
| d[7:0], clk, pd, test_en, dem_en, rst_n | in | As the macro's pins |
| done | out | As the macro's pin, from the sequencer RTL |
| iref | in, real | Reference current in A |
| outp, outn | out, real | Output voltages in V |
| vdda, vddd, vss | in, real | Supplies in V; the loads return to vdda |

| Parameter | Default | Fitted at tt_027C_1v80 (model bench, Recorded runs, Model of the whole macro) |
|---|---|---|
| current_t1 to current_t7, current_b0 to current_b4 | the fit at tt_027C_1v80 | from DC runs of vinca_bias and the extracted vinca_array |
| reference | 31.25 uA | 30.810 uA, the current at which the cell currents were taken |
| load_resistance | 400 ohm | 400.15 ohm |
| delay | 0.685 ns | from the driver row's clock pin, the 50% point less tau ln 2, mean of four steps |
| time_constant_on, time_constant_off | 0.490, 0.530 ns | the step through the drawn driver row into the loads |
| retention_time, recharge_time | 3 ms, 806 ns | ``make retention`` at ff_085C_1v98 on b1d338b (wake within 200 ns up to 3 ms, 823 ns from the end state) |

The model bench fits the cell currents from DC runs of vinca_bias and the extracted vinca_array with both outputs held at the mid-scale level (vdda - 0.2 V), with the reference current that they were taken at, and the load from a copy of vinca_load that sinks 0.5 mA on each side. The delay and the two time constants come from full-scale steps and back through the drawn vinca_driver_row into the loads. The bench then compares the model with a DC sweep of all 256 codes of the array and its loads (the locked model_agreement row). Because that sweep shares the model's ideal switch-gate levels and decoding, the ramp bench also compares the model, fitted from the DC decks in its own run folder and driven with the reference current that reaches the mirror through vinca_pd, with the ramp's settled levels through the real decoder and drivers (model_ramp, 0.25 LSB at most at tt_027C_1v80). The model's own Icarus bench (model_check, row model_bench) drives pd, test mode with rst_n and done, dem_en and reset, and checks the delay, both time constants and the wake against the transistor figures that it names, within 5%. The spectrum bench fits the currents, the load and the step under the mismatch of each sample, plays 8192 updates of the tone round(127.5 + 127.5 sin(2 pi 83 n / 8192)) at 100 MS/s, and takes the differential output at the end of each update. Both samples are limited by quantisation, since an exact 8-bit staircase gives 68.2 dBc on this record. Over the 20 linearity samples of a CI run (``make sfdr-seeds``) the worst seed reads 66.03, 64.48 and 67.16 dBc at tt, ss and ff with dem_en low, and every seed lies within 0.1 dB of 68.22 dBc with it high (CI run of 1d7ff2c).

![Spectrum of make spectrum](doc/plots/spectrum.png)

The tone bench takes the spectrum on the transistors themselves: a coherent tone of 256 updates and 3 cycles (1.172 MHz) through the whole macro, with the three drawn blocks extracted, after a lead-in of 48 updates. Beside the model's 68.2 dBc on its 8192-point record:

| Tone bench | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | Exact staircase |
|---|---|---|---|---|
| SFDR, settled levels | 58.90 dBc | 58.90 dBc | 58.91 dBc | 58.90 dBc |
| SFDR, update-period means | 59.27 dBc | 59.70 dBc | 59.96 dBc | |
| h3, settled levels and period means | -64.11, -59.27 dBc | -63.75, -59.70 dBc | -64.50, -59.96 dBc | -62.88 dBc |
| vbn and vbc excursion | 0.10, 2.00 mV | 0.06, 1.22 mV | 0.15, 1.81 mV | |

The row tone_sfdr holds the worse of the two SFDR figures to the specification's 50 dBc at tt_027C_1v80 in CI; ss, ff and the 9.766 MHz tone (55.55 dBc, set by the period means' h3) are the commands of `make tone` on c9dc017 (Recorded runs, The drawn analog path). On this short record the staircase's own third harmonic sets the SFDR of the settled levels. The period means carry about 3 dB more third harmonic than the staircase, from the switching transients, so the aim of every harmonic within 0.5 dB of the staircase's is not met (signoff/pending).

## Running it

The design needs ngspice, xschem, Magic, netgen, KLayout, OpenROAD with its flow scripts under FLOW_HOME (by default /opt/orfs/flow), Yosys, Icarus Verilog, the sky130A kit under PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. The plots of `make spectrum` and `make datasheet-plots` need matplotlib 3.11.2 from PyPI, which CI does not install. Only a signoff run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs the packages, builds the netlists, the three layouts and the two routed blocks, prints signoff/pending and runs `make test`.

A transistor run prints nothing until it ends, so the table gives the time of each target, from the runs in Recorded runs (wall time, and CPU time where several runs share the cores).

| Target | What it does | Time |
|---|---|---|
| `make netlist` | xschem netlists into build/spice, and the array typed out again into build/generated | under 10 s |
| `make layout` | Magic draws vinca_array, vinca_driver_row and vinca_bias into build/layout and prints the array's moments, antenna check and vss bound | 4 s |
| `make plot` | the three layout PNGs in doc/plots | 10 s with the layout |
| `make coupling` | the array extracted by signoff, and the capacitance into vbn and vbc from each class of net | 5 s |
| `make gradient` | DNL and INL of the schematic array under linear and quadratic threshold gradients at tt_027C_1v80 | 21 s |
| `make typ` | the macro at tt_027C_1v80 (vinca_core, with the idle sequencer tied): the code ramp, then 0/255 and the major carry | about 10 min on one core (ramp 6.7 min, settle 3 min in single runs) |
| `make corners` | the same at ss_n40C_1v62 and ff_085C_1v98 | about 20 min on one core, estimated from the same runs |
| `make wake` | a 10 us power-down released into mid-scale at tt_027C_1v80, then the routed sequencer's leakage in reset | about 9 min |
| `make wake-supply` | wake_sequence at the three corners: supplies rising under pd, a 200 ns wake, a second pd, the release | about 13 min at three runs at once, an estimated 36 CPU-min from the 12.5 CPU-min of the slow corner alone |
| `make mismatch SEED=7` | the ramp and the major carry under mismatch at ss_n40C_1v62 and ff_085C_1v98 | 24 min at two runs at once, 41 CPU-min |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/vinca_crossings.toml) | about 100 min at four runs at once, 280 CPU-min, before testmode_cells joined it (about 6 CPU-min more) |
| `make retention` | the droop of the held lines and the wake after holds from 1 ms to 100 s at ff_085C_1v98 | 30 min at three runs at once, 68 CPU-min, before the routed sequencer entered vinca_dac, which adds about half as much again |
| `make branches` | every device current of the macro in power-down, at the three corners | 2 min at three runs at once, 6.5 CPU-min, before the routed sequencer entered vinca_dac |
| `make tone` | the tone bench of the whole macro on transistors at ss_n40C_1v62 and ff_085C_1v98, then at 9.766 MHz at tt_027C_1v80 | about 22 min (the two corners at once, then the 9.766 MHz run), 32 CPU-min |
| `make spectrum` | the 1.013 MHz tone through the model at tt_027C_1v80, fitted at the sfdr row's seeds 1 and 2, and the plot doc/plots/spectrum.png | about 1 min, with the step fitted for each sample (1 min 19 s wall on 59b031a beside the ramp) |
| `make sfdr-seeds SFDR_RUN=folder` | the static model SFDR of the same tone for every linearity sample of a signoff run folder, with dem_en low and high, through the model and its RTL rotation in Icarus | 6 min, 6.1 CPU-min for 60 samples |
| `make converge` | the loosened benches again at ngspice's default truncation allowance | about two hours, estimated from the CPU times of its benches |
| `make testmode` | the sequencer RTL with the DAC model and the reset test, in Icarus | 2 s |
| `make flow` | vinca_testseq and vinca_dwa through the stock OpenROAD flow into build/flow and build/flow_dwa, each with its timing at the slow and fast corners, then build/spice/vinca_testseq.spice and build/spice/vinca_dwa.spice, each compared with its routed Verilog | about 2.5 min on two threads, 2.7 CPU-min |
| `make dwa` | the self-checking Icarus bench of the rotation RTL | 4 s |
| `make dwa-cells` | the rotation through the decoder, routed vinca_dwa and drawn driver row on transistors at tt_027C_1v80 | 1.5 min |
| `make dwa-figures` | the tone bench under two mismatch draws with dem_en low and high, then the busy supply current at 10 and 100 MHz in both modes, at tt_027C_1v80 | about 1.5 hours, 70 CPU-min |
| `make testmode-ramp` | the ramp and the first dwell of the test mode through the routed sequencer, mux and decoder as transistors, at tt_027C_1v80 and ss_n40C_1v62 | 4.5 min at two runs at once, 8.7 CPU-min |
| `make input-window` | d changed 1 and 5 ns after the rising edge of clk, with dem_en low, high and low again, through the clock gates, decoder, routed vinca_dwa and drawn driver row, at the three corners | 5.3 min at three runs at once, 14.6 CPU-min |
| `make noise` | the output-noise estimate from .noise at the three corners | 9 s at three runs at once, 19 CPU-s |
| `make datasheet-static` | full scale, offset, compliance, output impedance and supply rejection at the three corners, the drift of full scale at tt over -40 to 85 C, and the model SFDR against frequency | 1 min 44 s, 2.8 CPU-min |
| `make datasheet-dynamics` | full-scale steps, the glitch at every major carry and the clock feedthrough through the whole macro at tt_027C_1v80 and ss_n40C_1v62 | 5 min 39 s at two runs at once, 10.8 CPU-min |
| `make datasheet-rate` | supply current against update rate, with a held code and in test mode, and the tone at 24.61 MHz, at tt_027C_1v80 | 19 min at two runs at once, 31 CPU-min |
| `make datasheet-plots` | the datasheet's curves in doc/plots from the run folders of a whole `signoff run`, `make noise` and the datasheet targets | seconds |
| `make test` | the pytest cases of the measurement code, then `signoff run` on signoff/vinca_array.toml, signoff/vinca_driver_row.toml, signoff/vinca_bias.toml and signoff/vinca.toml | 21 min on eight cores and 102.0 CPU-min for the whole `.ci/run` of 29a32a1 (cpu_s of settle at tt_027C_1v80 290); 14 min and 69.1 and 69.7 CPU-min for those of 89f2dd3 and e78e284, on a host on which the benches ran faster (cpu_s of settle at tt 212 and 220, wake at tt 282 and the tone 339, against 322, 494 and 611 in the run of 1546815); 22 to 27 min and 107.9, 125.6 and 132.0 CPU-min in three runs of the netlists before 89f2dd3 (CI of 1546815, 83c993b and a5a0a13); the budget is 120 CPU-min |

`JOBS` (3 by default) sets how many runs a target starts at once, one ngspice thread each.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf schematics, netlisted into build/spice by `make netlist` |
| rtl | The test sequencer vinca_testseq, the rotation vinca_dwa and vinca_dac_model, the real-number model, in SystemVerilog |
| flow | The OpenROAD flow script, which takes the design, the configurations and constraints of vinca_testseq and vinca_dwa, and the timing script |
| spice | SPICE cells and the parent vinca_dac |
| layout | The Magic scripts of vinca_array, vinca_driver_row and vinca_bias |
| scripts | Generators of typed-out netlists (the array, and the routed sequencer's SPICE with its check), the area estimate, and the layout, spectrum and datasheet plots |
| benches | Plain ngspice decks of the signoff benches, block benches in benches/blocks, the datasheet's benches in benches/datasheet, the decks and Icarus testbenches of the model and spectrum commands in benches/model, the sequencer's Icarus testbenches in benches/testmode, and the rotation's Icarus testbench and transistor deck in benches/dwa |
| measure | Python measurements run after the decks (linearity, ramp with the model beside it, settling with the glitch impulse, wake, sequence, retention, branches, noise, test-mode ramp, the two clock-gate phase benches), the commands of the model, its own bench, spectrum, the SFDR over seeds, tone, gradient, coupling, testmode, flow and the rotation, and the datasheet's measurements |
| tests | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| signoff | The configurations, the locked limits and the pending list |
| sweeps | Configurations of the long runs outside CI: crossings and mismatch |
| doc | [Datasheet](doc/datasheet.rst), design review, design notes, recorded runs and plots |
