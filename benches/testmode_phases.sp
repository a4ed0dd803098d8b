vinca testmode_phases: test_en raised and dropped at five phases of clk through the gate, sequencer, decoder and drivers
.include benches/fixture.spice
.include benches/driver_row.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* The clock rises every 10 ns from 0, the code pins hold 10100101 and rst_n is high. test_en rises at
* 5 ns and falls at 25 ns, each plus the phase of the run, set in the control section.
.param period=10n edge=100p
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vtest test 0 pulse(0 1 7.5n {edge} {edge} {20n-edge} 1)
etest test_en 0 test 0 {vdd}

* PINS
xpins vbench 0 vbench 0 0 vbench 0 vbench clk 0 test_en 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref vbench bench_iref

* BLOCKS
* vinca_pd with its mirror, the routed sequencer, the decoder and the driver row. The array is left out
* and its bias lines are plain capacitors.
xpd pd_pin iref iin vbn_m vbc_m vbn vbc off clk_pin clk_cells test_pin clk_seq ready vdda vddd 0
+ reset_pin seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias
cvbn vbn 0 10p
cvbc vbc 0 1.5p
xsequencer clk_seq seq_reset_n seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 done vddd 0 vinca_testseq
xdecoder d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd 0 vinca_decoder
xrow t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 clk_cells off
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vddd 0 driver_row

.control
option trtol = $transient_trtol
* Only logic levels and edge times are judged, so the deck takes ngspice's default reltol.
option reltol = 1e-3

* SAVED NODES
* The clock and test_en pins, both gated clocks, and every driver's outputs and slave latch.
set names = ( v(clk_pin) v(test_pin) v(clk_cells) v(clk_seq) )
foreach cell t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4
  set names = ( $names v(xrow.xdriver_{$cell}.slave_a) v(xrow.xdriver_{$cell}.slave_b) )
end
foreach bit 1 2 3 4 5 6 7
  set names = ( $names v(tp{$bit}) v(tn{$bit}) )
end
foreach bit 0 1 2 3 4
  set names = ( $names v(bp{$bit}) v(bn{$bit}) )
end
save $names

* PHASES
* Both edges of test_en land in the low phase, at the rising edge of clk, just after it, in the high phase
* and at the falling edge, where the master of the gate closes.
set starts = ( 7.5n 9.95n 10.1n 12.5n 14.95n )
echo "period_s 1e-08" > testmode_phases_timing.txt
echo "code 165" >> testmode_phases_timing.txt
echo "runs 5" >> testmode_phases_timing.txt
foreach run 1 2 3 4 5
  set start = $starts[$run]
  alter @vtest[pulse] = [ 0 1 $start 100p 100p 19.9n 1 ]
  tran 10p 60n 0 200p
  rusage traniter tranpoints
  set wr_singlescale
  set wr_vecnames
  wrdata testmode_phases{$run}.dat $names
end
.endc
.end
