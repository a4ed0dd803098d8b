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
* and done on kit tie cells in its place. The wake bench takes vinca_dac, which counts its leakage.
.subckt macro_without_sequencer d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en rst_n done iref outp outn vdda vddd
+ vss
xtie_seq vss vss vddd vddd tie_seq_high seq_low sky130_fd_sc_hd__conb_1
xtie_done vss vss vddd vddd tie_done_high done sky130_fd_sc_hd__conb_1
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en seq_low seq_low seq_low seq_low seq_low seq_low seq_low seq_low
+ clk_seq rst_n seq_reset_n iref outp outn vdda vddd vss vinca_core
.ends macro_without_sequencer
