.subckt vinca_dac d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en rst_n done iref outp outn vdda vddd vss

* TEST SEQUENCER
* The routed netlist of kit cells. Its clock is clk gated by test_en in vinca_pd, and it is held in
* reset while the gate is closed, so it only leaks in functional mode and in power-down.
xsequencer clk_seq seq_reset_n seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 done vddd vss vinca_testseq

* CONVERTER
xcore d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 clk_seq
+ rst_n seq_reset_n iref outp outn vdda vddd vss vinca_core

.ends vinca_dac

* The macro without its sequencer. Benches in which test_en stays low, where the sequencer's clock is
* gated and it does not act, take this and tie seq.
.subckt vinca_core d0 d1 d2 d3 d4 d5 d6 d7 clk pd test_en dem_en seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 clk_seq
+ rst_n seq_reset_n iref outp outn vdda vddd vss

* POWER-DOWN AND BIAS
xpd pd iref iin vbn_m vbc_m vbn vbc off clk clk_cells test_en clk_seq ready vdda vddd vss
+ rst_n seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda vss vinca_bias

* DECODER
xdecoder d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd vss vinca_decoder

* DATA-WEIGHTED AVERAGING
* The routed netlist of kit cells. It rotates the unary cells on clk_cells, is cleared by off in
* power-down and passes the thermometer through with dem_en low and in test mode.
xdwa clk_cells off dem_en seq_select t1 t2 t3 t4 t5 t6 t7 u1 u2 u3 u4 u5 u6 u7 vddd vss vinca_dwa

* SWITCH DRIVERS
xdrivers u1 u2 u3 u4 u5 u6 u7 b0 b1 b2 b3 b4 clk_cells off
+ tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7 bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vddd vss
+ vinca_driver_row

* CURRENT-CELL ARRAY
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc vss vinca_array

.ends vinca_core
