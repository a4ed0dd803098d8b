* BENCH REFERENCE CURRENT
* A kit PMOS mirror on the bench supply feeds the iref pin. Its current falls to zero at compliance
* when the macro opens the pin in power-down.
.subckt bench_iref iref vbench
ireference nref 0 31.25u
xreference nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
xoutput iref nref vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=2 as=4.64 ad=4.64 ps=32.58 pd=32.58
cpin iref 0 0.5p
.ends bench_iref

* BENCH PIN DRIVER
* Every digital pin is driven by a kit buffer on the bench supply, with 20 fF of pin wiring.
.subckt bench_pin source pin vbench
xbuffer source 0 0 vbench vbench pin sky130_fd_sc_hd__buf_2
cwire pin 0 20f
.ends bench_pin

* BENCH PINS OF THE MACRO
.subckt bench_pins d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench
xpin_d0 d0 d0_pin vbench bench_pin
xpin_d1 d1 d1_pin vbench bench_pin
xpin_d2 d2 d2_pin vbench bench_pin
xpin_d3 d3 d3_pin vbench bench_pin
xpin_d4 d4 d4_pin vbench bench_pin
xpin_d5 d5 d5_pin vbench bench_pin
xpin_d6 d6 d6_pin vbench bench_pin
xpin_d7 d7 d7_pin vbench bench_pin
xpin_clk clk clk_pin vbench bench_pin
xpin_pd pd pd_pin vbench bench_pin
xpin_test test_en test_pin vbench bench_pin
xpin_dem dem_en dem_pin vbench bench_pin
xpin_reset vbench reset_pin vbench bench_pin
.ends bench_pins

* MACRO WITHOUT ITS SEQUENCER
* Where test_en stays low, the sequencer's clock is gated and it does not act, so these benches hold seq
* and done on kit tie cells in its place.
.subckt macro_without_sequencer d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en rst_n done iref outp outn vdda vddd
+ vss
xtie_seq vss vss vddd vddd tie_seq_high seq_low sky130_fd_sc_hd__conb_1
xtie_done vss vss vddd vddd tie_done_high done sky130_fd_sc_hd__conb_1
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en seq_low seq_low seq_low seq_low seq_low seq_low seq_low seq_low
+ clk_seq rst_n seq_reset_n iref outp outn vdda vddd vss vinca_core
.ends macro_without_sequencer

* MACRO WITHOUT ITS SEQUENCER AND ROTATION
* With dem_en low, vinca_dwa holds its registers cleared and passes the thermometer through its bypass gates,
* which the drivers retime. Its 1388 transistors make a whole-macro run about half as long again, so the
* benches that read only settled levels, the wake and power-down (ramp, wake, wake_sequence) take the macro
* with the thermometer wired to the drivers. The wake bench adds vinca_dwa's leakage from a run of its own;
* settle, which reads supply_active, and the tone keep it in place. core_without_rotation is vinca_core less
* its xdwa line, with the drivers on t1 to t7, which a pytest case checks.
.subckt macro_without_rotation d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en rst_n done iref outp outn vdda vddd
+ vss
xtie_seq vss vss vddd vddd tie_seq_high seq_low sky130_fd_sc_hd__conb_1
xtie_done vss vss vddd vddd tie_done_high done sky130_fd_sc_hd__conb_1
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en seq_low seq_low seq_low seq_low seq_low seq_low seq_low seq_low
+ clk_seq rst_n seq_reset_n iref outp outn vdda vddd vss core_without_rotation
.ends macro_without_rotation

.subckt core_without_rotation d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7
+ clk_seq rst_n seq_reset_n iref outp outn vdda vddd vss
xpd pd iref iin vbn_m vbc_m vbn vbc off clk clk_cells test_en clk_seq ready vdda vddd vss
+ rst_n seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda vss vinca_bias
xdecoder d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd vss vinca_decoder
xdrivers t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 clk_cells off
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vddd vss
+ vinca_driver_row
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc vss vinca_array
.ends core_without_rotation
