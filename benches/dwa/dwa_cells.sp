vinca dwa_cells: thermometer decoder, routed vinca_dwa and the drawn driver row into the switch gates
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
.include $ROOT/benches/fixture.spice

* SUPPLIES
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* Rising clock edges every 10 ns from 10 ns. The codes change 2 ns after an edge, off is high until 3 ns,
* and dem_en falls after the rotated run. The measurement writes these sources into dwa_cells_stimulus.spice.
.param period=10n edge=100p
vclk clk 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
.include dwa_cells_stimulus.spice

* PINS
* clk_cells leaves a clkbuf_16 and off a buf_2, as in vinca_pd. seq_select is held low.
xpin_d0 d0 d0_pin vbench bench_pin
xpin_d1 d1 d1_pin vbench bench_pin
xpin_d2 d2 d2_pin vbench bench_pin
xpin_d3 d3 d3_pin vbench bench_pin
xpin_d4 d4 d4_pin vbench bench_pin
xpin_d5 d5 d5_pin vbench bench_pin
xpin_d6 d6 d6_pin vbench bench_pin
xpin_d7 d7 d7_pin vbench bench_pin
xpin_dem dem_en dem_pin vbench bench_pin
xpin_select 0 seq_select vbench bench_pin
xclock clk 0 0 vddd vddd clk_cells sky130_fd_sc_hd__clkbuf_16
xoff off 0 0 vddd vddd off_cells sky130_fd_sc_hd__buf_2

* DECODER, ROTATION AND DRIVERS
xdecoder d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin 0 0 0 0 0 0 0 0 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd 0 vinca_decoder
xdwa clk_cells off_cells dem_pin seq_select t1 t2 t3 t4 t5 t6 t7 u1 u2 u3 u4 u5 u6 u7 vddd 0 vinca_dwa
xdrivers u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 b4 clk_cells off_cells
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vddd 0
+ vinca_driver_row

* SWITCH GATES
* Each unary pair is the array's 16 um switch with source and drain grounded, close to its full channel
* charge. The binary pairs stay off, so they are the capacitors of benches/driver_row.spice.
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
cgate_bp0 bp0 0 12f
cgate_bn0 bn0 0 12f
cgate_bp1 bp1 0 15f
cgate_bn1 bn1 0 15f
cgate_bp2 bp2 0 20f
cgate_bn2 bn2 0 20f
cgate_bp3 bp3 0 25f
cgate_bn3 bn3 0 25f
cgate_bp4 bp4 0 35f
cgate_bn4 bn4 0 35f

.tran 20p $STOP_TIME 0 500p
.control
option trtol = $TRUNCATION
save v(clk_cells) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7) v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata dwa_cells.dat v(clk_cells) v(tp1) v(tp2) v(tp3) v(tp4) v(tp5) v(tp6) v(tp7)
+ v(tn1) v(tn2) v(tn3) v(tn4) v(tn5) v(tn6) v(tn7)
.endc
.end
