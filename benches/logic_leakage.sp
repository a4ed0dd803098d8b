vinca logic leakage: the routed sequencer and rotation as the macro holds them in power-down
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

* SUPPLIES
* One source for each block, so that each leakage is read apart.
vsequencer vddd_sequencer 0 {vdd}
vrotation vddd_rotation 0 {vdd}

* SEQUENCER
* While test_en is low, vinca_pd holds clk_seq low and seq_reset_n low, so the sequencer sits in reset.
xsequencer 0 0 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 done vddd_sequencer 0 vinca_testseq

* ROTATION
* In power-down clk_cells is gated low and off is high, which clears the registers. The wake bench holds
* code 0 through the power-down, so the thermometer is low, and dem_en and seq_select are low.
xrotation 0 vddd_rotation 0 0 0 0 0 0 0 0 0 cells1 cells2 cells3 cells4 cells5 cells6 cells7
+ vddd_rotation 0 vinca_dwa

* A transient, since a failed operating point would fall back to one unnoticed. The currents are read
* over its second half.
.tran 1n 200n 0 10n
.control
set num_threads=1
save i(vsequencer) i(vrotation)
run
set wr_singlescale
set wr_vecnames
wrdata logic_leakage.dat i(vsequencer) i(vrotation)
.endc
.end
