vinca release_phases: pd released at five phases of clk through the clock gate, decoder and drivers
.include benches/fixture.spice
.include benches/driver_row.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* STIMULUS
* The clock rises every 10 ns from 0. 2 ns after each rising edge the five LSBs count up by one, and
* the three MSBs repeat the three lowest bits, so every capture moves unary and binary cells. pd is high
* from the operating point and falls at 20 ns plus the phase of the run, set in the control section.
.param period=10n edge=100p lead=2n
vclk clk 0 pulse(0 {vdd} 0 {edge} {edge} {period/2-edge} {period})
vd0 d0 0 pulse(0 {vdd} {lead+1*period} {edge} {edge} {1*period-edge} {2*period})
vd1 d1 0 pulse(0 {vdd} {lead+2*period} {edge} {edge} {2*period-edge} {4*period})
vd2 d2 0 pulse(0 {vdd} {lead+4*period} {edge} {edge} {4*period-edge} {8*period})
vd3 d3 0 pulse(0 {vdd} {lead+8*period} {edge} {edge} {8*period-edge} {16*period})
vd4 d4 0 pulse(0 {vdd} {lead+16*period} {edge} {edge} {16*period-edge} {32*period})
vrelease release 0 pulse(1 0 20n {edge} {edge} 1 2)
epd pd 0 release 0 {vdd}

* PINS
xpins d0 d1 d2 d3 d4 d0 d1 d2 clk pd 0 0
+ d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin clk_pin pd_pin test_pin dem_pin reset_pin vbench bench_pins
xiref iref vbench bench_iref

* BLOCKS
* vinca_pd with its mirror, the decoder and the driver row. The array is left out and its bias lines
* are plain capacitors, because only the clock and code paths are judged.
xpd pd_pin iref iin vbn_m vbc_m vbn vbc off clk_pin clk_cells test_pin clk_seq ready vdda vddd 0
+ reset_pin seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias
cvbn vbn 0 10p
cvbc vbc 0 1.5p
cseq clk_seq 0 5f
xdecoder d0_pin d1_pin d2_pin d3_pin d4_pin d5_pin d6_pin d7_pin 0 0 0 0 0 0 0 0 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd 0 vinca_decoder
xrow t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 clk_cells off
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vddd 0 driver_row

.control
option trtol = $transient_trtol
* Only logic levels and edge times are judged, so the deck takes ngspice's default reltol.
option reltol = 1e-3

* SAVED NODES
* The clock and pd pins, the gated clock, and every driver's outputs and slave latch.
set names = ( v(clk_pin) v(pd_pin) v(clk_cells) )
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
* The release lands in the high phase, at the falling edge of clk where off_n reaches the gate's master
* as it closes at ss_n40C_1v62 and at tt_027C_1v80, in the low phase and just before the rising edge.
set releases = ( 22.5n 23.54n 24.05n 27.5n 29.6n )
echo "period_s 1e-08" > release_phases_timing.txt
echo "lead_s 2e-09" >> release_phases_timing.txt
echo "runs 5" >> release_phases_timing.txt
foreach run 1 2 3 4 5
  set release = $releases[$run]
  alter @vrelease[pulse] = [ 1 0 $release 100p 100p 1 2 ]
  tran 10p 70n 0 200p
  rusage traniter tranpoints
  set wr_singlescale
  set wr_vecnames
  wrdata release_phases{$run}.dat $names
  echo "release{$run}_s $release" >> release_phases_timing.txt
end
.endc
.end
