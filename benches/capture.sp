vinca capture: clock gates, test mux and decoder, routed vinca_dwa and the drawn driver row into the switch gates
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* clk rises every 10 ns from 10 ns. The measurement writes clk, the code pins, test_en, dem_en, rst_n and the
* inputs of the sequencer's output registers into capture_stimulus.spice.
.include capture_stimulus.spice

* PINS
xpin_clk clk clk_pin vbench bench_pin
xpin_d0 d0 d0_pin vbench bench_pin
xpin_d1 d1 d1_pin vbench bench_pin
xpin_d2 d2 d2_pin vbench bench_pin
xpin_d3 d3 d3_pin vbench bench_pin
xpin_d4 d4 d4_pin vbench bench_pin
xpin_d5 d5 d5_pin vbench bench_pin
xpin_d6 d6 d6_pin vbench bench_pin
xpin_d7 d7 d7_pin vbench bench_pin
xpin_test test_en test_pin vbench bench_pin
xpin_dem dem_en dem_pin vbench bench_pin
xpin_reset rst_n reset_pin vbench bench_pin
xpin_pd 0 pd_pin vbench bench_pin
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0

* CLOCK GATES AND BIAS
xpd pd_pin iref_pin iin vbn_m vbc_m vbn vbc off clk_pin clk_cells test_pin clk_seq ready vdda vddd 0
+ reset_pin seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias

* SEQUENCER OUTPUT STAGE
* seq leaves the Q pins of the routed sequencer's dfrtn_1 registers, on the clock tree that the flow built:
* a clkbuf_2 root and two clkbuf_2 leaves, one with seq0, seq1, seq4 to seq7 and four other registers, the
* other with seq2, seq3, six other registers and a clkinv_1 as load. The next codes come from bench buffers
* in place of the sequencer's own logic, and the registers that hold no seq bit take 0.
xroot clk_seq 0 0 vddd vddd seq_clock sky130_fd_sc_hd__clkbuf_2
xleaf_first seq_clock 0 0 vddd vddd seq_clock_first sky130_fd_sc_hd__clkbuf_2
xleaf_second seq_clock 0 0 vddd vddd seq_clock_second sky130_fd_sc_hd__clkbuf_2
xleaf_load seq_clock_first 0 0 vddd vddd leaf_load sky130_fd_sc_hd__clkinv_1
xreset_delay seq_reset_n 0 0 vddd vddd reset_delayed sky130_fd_sc_hd__clkdlybuf4s15_1
xreset_buffer reset_delayed 0 0 vddd vddd register_reset sky130_fd_sc_hd__buf_4
xpin_next0 next0 next0_pin vbench bench_pin
xpin_next1 next1 next1_pin vbench bench_pin
xpin_next2 next2 next2_pin vbench bench_pin
xpin_next3 next3 next3_pin vbench bench_pin
xpin_next4 next4 next4_pin vbench bench_pin
xpin_next5 next5 next5_pin vbench bench_pin
xpin_next6 next6 next6_pin vbench bench_pin
xpin_next7 next7 next7_pin vbench bench_pin
xseq0 seq_clock_second next0_pin register_reset 0 0 vddd vddd seq0 sky130_fd_sc_hd__dfrtn_1
xseq1 seq_clock_second next1_pin register_reset 0 0 vddd vddd seq1 sky130_fd_sc_hd__dfrtn_1
xseq2 seq_clock_first next2_pin register_reset 0 0 vddd vddd seq2 sky130_fd_sc_hd__dfrtn_1
xseq3 seq_clock_first next3_pin register_reset 0 0 vddd vddd seq3 sky130_fd_sc_hd__dfrtn_1
xseq4 seq_clock_second next4_pin register_reset 0 0 vddd vddd seq4 sky130_fd_sc_hd__dfrtn_1
xseq5 seq_clock_second next5_pin register_reset 0 0 vddd vddd seq5 sky130_fd_sc_hd__dfrtn_1
xseq6 seq_clock_second next6_pin register_reset 0 0 vddd vddd seq6 sky130_fd_sc_hd__dfrtn_1
xseq7 seq_clock_second next7_pin register_reset 0 0 vddd vddd seq7 sky130_fd_sc_hd__dfrtn_1
xdone seq_clock_second 0 register_reset 0 0 vddd vddd done sky130_fd_sc_hd__dfrtn_1
xstep0 seq_clock_second 0 register_reset 0 0 vddd vddd step0 sky130_fd_sc_hd__dfrtn_1
xstep1 seq_clock_second 0 register_reset 0 0 vddd vddd step1 sky130_fd_sc_hd__dfrtn_1
xstep8 seq_clock_second 0 register_reset 0 0 vddd vddd step8 sky130_fd_sc_hd__dfrtn_1
xstep2 seq_clock_first 0 register_reset 0 0 vddd vddd step2 sky130_fd_sc_hd__dfrtn_1
xstep3 seq_clock_first 0 register_reset 0 0 vddd vddd step3 sky130_fd_sc_hd__dfrtn_1
xstep4 seq_clock_first 0 register_reset 0 0 vddd vddd step4 sky130_fd_sc_hd__dfrtn_1
xstep5 seq_clock_first 0 register_reset 0 0 vddd vddd step5 sky130_fd_sc_hd__dfrtn_1
xstep6 seq_clock_first 0 register_reset 0 0 vddd vddd step6 sky130_fd_sc_hd__dfrtn_1
xstep7 seq_clock_first 0 register_reset 0 0 vddd vddd step7 sky130_fd_sc_hd__dfrtn_1

* ESTIMATED WIRE LOADS
* Each seq bit also feeds the sequencer's next-code gates and runs to the mux, the 10 fF that its flow times.
cwire_seq0 seq0 0 10f
cwire_seq1 seq1 0 10f
cwire_seq2 seq2 0 10f
cwire_seq3 seq3 0 10f
cwire_seq4 seq4 0 10f
cwire_seq5 seq5 0 10f
cwire_seq6 seq6 0 10f
cwire_seq7 seq7 0 10f

* MUX, DECODER, ROTATION AND DRIVERS
xdecoder d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd 0 vinca_decoder
xdwa clk_cells off dem_pin seq_select t1 t2 t3 t4 t5 t6 t7 u1 u2 u3 u4 u5 u6 u7 vddd 0 vinca_dwa
xdrivers u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 b4 clk_cells off
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vddd 0
+ vinca_driver_row

* SWITCH GATES
* Every pair is a switch of the array with source and drain grounded, close to its full channel charge:
* 16 um for a unary cell and the array's binary widths below it.
xswitch_tp1 0 tp1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn1 0 tn1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tp2 0 tp2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn2 0 tn2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tp3 0 tp3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn3 0 tn3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tp4 0 tp4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn4 0 tn4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tp5 0 tp5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn5 0 tn5 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tp6 0 tp6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn6 0 tn6 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tp7 0 tp7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_tn7 0 tn7 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_bp0 0 bp0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch_bn0 0 bn0 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=0.5 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xswitch_bp1 0 bp1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_bn1 0 bn1 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xswitch_bp2 0 bp2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_bn2 0 bn2 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
xswitch_bp3 0 bp3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_bn3 0 bn3 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=4 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
xswitch_bp4 0 bp4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58
xswitch_bn4 0 bn4 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=8 nf=1 ad=2.32 as=2.32 pd=16.58 ps=16.58

.tran 20p $STOP_TIME 0 500p
.control
option trtol = $TRUNCATION
save v(clk_cells) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata capture.dat v(clk_cells) v(u1) v(u2) v(u3) v(u4) v(u5) v(u6) v(u7) v(b0) v(b1) v(b2) v(b3) v(b4)
+ v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
+ v(bp0) v(bp1) v(bp2) v(bp3) v(bp4) v(bn0) v(bn1) v(bn2) v(bn3) v(bn4)
.endc
.end
