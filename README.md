# vinca-steer

vinca-steer is an 8-bit segmented current-steering DAC hard macro for SKY130, built at transistor level. It updates at 100 MS/s and steers 1 mA full scale between two outputs, each loaded by 400 ohm of res_high_po to vdda and 1 pF. The three MSBs drive seven unary cells of 32 units through a thermometer decoder, and the five LSBs drive binary cells of 16, 8, 4, 2 and 1 units. Every cell is a group of cascoded NMOS unit sources behind one NMOS differential switch pair, and one latched driver a cell retimes the code so that all twelve pairs move on the same clock edge.

In power-down the cells are forced off and the bias mirror stops, while the gates of the whole array are held on isolation switches. On release the array restarts from its held bias instead of recharging about 10 pF from the 31.25 uA reference, which is how the macro wakes within 200 ns.

## Block diagram

```
 d[7:0] ──┐                      t[7:1] ┌──────────────┐ tp/tn[7:1] ┌─────────────────────┐ outp ─┬─ 400 ohm ─ vdda
          ├─ mux ─ vinca_decoder ───────┤ 12 x         ├────────────┤ vinca_array         │       └─ 1 pF
 seq[7:0]─┘  (test_en)    b[4:0] ───────┤ vinca_driver ├────────────┤ 255 units, dummies  │ outn ─┬─ 400 ohm ─ vdda
 clk ── clock gate (vinca_pd) ──────────┤ retime, off  │ bp/bn[4:0] │ 12 switch pairs     │       └─ 1 pF
                                        └──────────────┘            └──────────┬──────────┘
 iref ── series switch ── vinca_bias ── vbn_m, vbc_m ── isolation (vinca_pd) ── vbn, vbc
 pd ──── vinca_pd ── off, clock gate, iref switch, isolation, ready
```

| Cell | View | Function |
|---|---|---|
| vinca_bias | xschem | Cascode mirror fed at iin by 8 x I_unit, reference of 8 unit sources and cascodes, makes vbn_m and vbc_m |
| vinca_array | SPICE typed out by scripts/gen_array.py | 255 unit sources and cascodes, each its own instance, in a 16 x 16 common-centroid matrix with a ring of dummies, and 12 switch pairs |
| vinca_driver | xschem | Master-slave retiming on the rising clock edge, high-crossing output stage, asynchronous force-off |
| vinca_decoder | SPICE of sky130_fd_sc_hd cells | Test mux, 3-to-7 thermometer decoder, delay-matched binary bits |
| vinca_pd | xschem | iref series switch, isolation of vbn and vbc, force-off, clock gates, bias-ready timing |
| vinca_load | SPICE | The specified output load, for benches |
| vinca_dac | SPICE, hand-written | The macro, parent of the cells above |

## Ports

| Port | Direction | Description |
|---|---|---|
| d[7:0] | in | Code, offset binary, captured on the rising edge of clk |
| clk | in | 100 MHz update clock |
| pd | in | Power-down, high active, asynchronous |
| test_en | in | Selects the sequencer code in place of d, changed only while clk is low |
| rst_n | in | Asynchronous reset of the sequencer |
| done | out | Sequencer finished (held low until the sequencer exists) |
| iref | in | 31.25 uA into the pin from a PMOS source, opened in power-down |
| outp, outn | out | outp carries code x I_unit and outn (255 - code) x I_unit, with I_unit = 3.906 uA |
| vdda, vddd, vss | supply | Analog and digital 1.8 V supplies and ground. The loads return to vdda |

## Results

Every figure below is from the schematic netlists (no block is drawn yet), simulated by `signoff sim signoff/vinca.toml BENCH` at the corners named, with reltol 1e-4. doc/runs.rst has the runs in full. The signoff run in CI repeats each row at the corners of that row.

| Row | Limit | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 | From | Status |
|---|---|---|---|---|---|---|
| DNL, linearity bench, worst of 20 seeds | within 0.5 LSB | 0.18 | 0.21 | 0.16 | schematic | met |
| INL, linearity bench, worst of 20 seeds | within 1 LSB | 0.16 | 0.19 | 0.15 | schematic | met |
| Settling at the major carry, worse output (settle) | 5 ns | 2.21 | 3.01 | 2.11 | schematic | met, extracted array not drawn yet |
| Wake-up into mid-scale (wake) | 200 ns | 6.2 | 7.3 | 5.6 | schematic | met |
| Wake-up, stretch | 100 ns | 6.2 | 7.3 | 5.6 | schematic | met |
| Wake-up after supplies rose under pd, project row (wake_sequence) | 200 ns | | 7.3 | | schematic | met |
| Active supply current (settle) | 3 mA | 1.94 | | | schematic | met |
| Power-down current (wake) | 5 uA | | | 0.023 | schematic | met |
| Whole macro, ramp INL at 100 MS/s (ramp) | 1 LSB | 0.020 | 0.014 | 0.033 | schematic | met |
| Model against transistors | 0.25 LSB | | | | | not built (pending) |
| SFDR at 1 MHz through the model | 50 dBc | | | | | not built (pending) |
| Test sequencer bench, reset test, flow | 0 failures, 0 slack | | | | | not built (pending) |

Other figures of the same runs, not judged by a row:

| Figure | tt_027C_1v80 | ss_n40C_1v62 | ff_085C_1v98 |
|---|---|---|---|
| Differential settling, settle_differential_ns | 1.29 ns | 2.04 ns | 1.05 ns |
| Output time constant, tau_ns | 0.44 ns | 0.55 ns | 0.33 ns |
| MSB common node, lowest through 127 to 128 | 0.936 V | 0.701 V | 1.178 V |
| MSB common node dip | 18 mV | 12 mV | 20 mV |
| Power-down current into vdda, vddd and iref | 0.0001, 0.0028, 0.0000 uA | 0.0001, 0.433, 0.0000 uA | 0.0019, 0.0208, 0.0001 uA |
| Held vbn, 50 ns after release, against its final value | 0.10 mV | 0.06 mV | 0.12 mV |
| Held vbc, 50 ns after release, against its final value | 3.7 mV | 2.9 mV | 4.9 mV |
| Full-scale output current (ramp) | 0.982 mA | 0.957 mA | 0.989 mA |

The area is not reported yet, because no block is drawn.

## Running it

The design needs ngspice, xschem, Magic, netgen, KLayout, the sky130A kit under PDK_ROOT, Python 3 with NumPy and pytest, and `signoff`, the project's sign-off tool. Only a signoff run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is on the pending list. `.ci/run` installs the packages, builds the netlists and the layout, prints signoff/pending and runs `make test`.

A transistor run prints nothing until it ends, so the table gives the time of each target, measured on this design with the cores named.

| Target | What it does | Time |
|---|---|---|
| `make netlist` | xschem netlists into build/spice, the typed-out array and driver schematic into build/generated | under 10 s |
| `make layout` | Magic draws vinca_array into build/layout and prints the vss check | 2 s |
| `make plot` | the layout PNG in doc/plots | 4 s after the layout |
| `make typ` | the whole macro at tt_027C_1v80: the code ramp, then 0/255 and the major carry | about 9 min on one core |
| `make corners` | the same at ss_n40C_1v62 and ff_085C_1v98 | about 17 min on one core |
| `make wake` | a 10 us power-down released into mid-scale at tt_027C_1v80 | about 10 min |
| `make wake-supply` | wake_sequence at the three corners: supplies rising under pd, a 200 ns wake, a second pd, the release | @@WAKESUPPLY@@ |
| `make mismatch SEED=7` | the ramp and the major carry under mismatch at ss_n40C_1v62 and ff_085C_1v98 | @@MISMATCHTIME@@ |
| `make crossings` | each block's shortest bench at the crossings of the ranges (sweeps/vinca_crossings.toml) | @@CROSSINGSTIME@@ |
| `make retention` | the droop of the held lines and the wake after holds from 1 ms to 100 s at ff_085C_1v98 | @@RETENTIONTIME@@ |
| `make branches` | every device current of the macro in power-down, at the three corners | a few minutes |
| `make converge` | the loosened benches again at ngspice's default truncation allowance | about two hours, estimated from the CPU times of its benches |
| `make test` | the pytest cases of the measurement code, then `signoff run` on signoff/vinca_array.toml and signoff/vinca.toml | @@TESTTIME@@ |

`JOBS` (3 by default) sets how many runs a target starts at once, one ngspice thread each.

## Layout of the repository

| Folder | Contents |
|---|---|
| xschem | Leaf schematics, netlisted into build/spice by `make netlist` |
| spice | SPICE cells and the parent vinca_dac |
| layout | The Magic script of vinca_array |
| scripts | Generators of typed-out netlists and schematics, and the layout plot |
| benches | Plain ngspice decks of the signoff benches, and block benches in benches/blocks |
| measure | Python measurements run after the decks (linearity, ramp, settling, wake, sequence, retention, branches) |
| tests | pytest cases, test inputs in tests/cases, planted faults in tests/faults |
| signoff | The configurations, the locked limits and the pending list |
| sweeps | Configurations of the long runs outside CI: crossings and mismatch |
| doc | Design review, design notes, recorded runs and plots |
