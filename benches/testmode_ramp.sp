vinca testmode_ramp: routed sequencer, test mux and decoder, test_en high
.include benches/fixture.spice

* SUPPLIES
vdda vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* PINS
* The tester clock rises every 10 ns from 10 ns, and test_en is high from the start. The gate takes it
* in at the first falling edge, and rst_n is released at 17 ns in the low phase after it, so the
* capture edge at 20 ns takes code 0 and the ramp steps from there.
.param period=10n edge=100p
vclk clk 0 pulse(0 {vdd} {period} {edge} {edge} {period/2-edge} {period})
vreset reset 0 pwl(0 0 17n 0 {17n+edge} {vdd})
xpin_clk clk clk_pin vbench bench_pin
xpin_reset reset reset_pin vbench bench_pin
xpin_test vbench test_pin vbench bench_pin
xpin_pd 0 pd_pin vbench bench_pin
xpin_data 0 data_pin vbench bench_pin
xiref iref_source vbench bench_iref
viref iref_source iref_pin 0

* CLOCK GATES AND BIAS
xpd pd_pin iref_pin iin vbn_m vbc_m vbn vbc off clk_pin clk_cells test_pin clk_seq ready vdda vddd 0
+ reset_pin seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias

* SEQUENCER, MUX AND DECODER
xsequencer clk_seq seq_reset_n seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 done vddd 0 vinca_testseq
xdecoder data_pin data_pin data_pin data_pin data_pin data_pin data_pin data_pin
+ seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 seq_select
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd 0 vinca_decoder

* DRIVER INPUTS
* The thermometer outputs drive the port buffers of vinca_dwa (buf_4, 2.2 fF, and their wire, 3 fF in all),
* each binary output the input inverter of its vinca_driver (W 3 um and 1.5 um at L 0.15 um, 9 fF with its
* lane in the extracted row), and clk_cells the twelve clock inverters (W 3 um and 1.5 um, about 8 fF each).
* vinca_dwa and the drivers are left out to keep the run short, so this bench judges the margin from the
* last decoder edge to the gated clock at the drivers; testmode_cells judges the capture itself.
cdriver_t1 t1 0 3f
cdriver_t2 t2 0 3f
cdriver_t3 t3 0 3f
cdriver_t4 t4 0 3f
cdriver_t5 t5 0 3f
cdriver_t6 t6 0 3f
cdriver_t7 t7 0 3f
cdriver_b0 b0 0 9f
cdriver_b1 b1 0 9f
cdriver_b2 b2 0 9f
cdriver_b3 b3 0 9f
cdriver_b4 b4 0 9f
cdriver_clock clk_cells 0 100f

* RAMP AND FIRST DWELL
* 256 ramp codes and the 32 codes of the first dwell are captured at edges 20 ns to 2890 ns.
.tran 20p 2895n 0 1n
.control
* The sequencer's flip-flops miscount at the ramp's truncation allowance, and at the settle bench's
* with ngspice's default reltol. With reltol 1e-4 they count right at 20 and at testmode_trtol (50).
option trtol = $testmode_trtol
save v(clk_cells) v(done) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(b0) v(b1) v(b2) v(b3) v(b4)
run
rusage traniter tranpoints
set wr_singlescale
set wr_vecnames
wrdata testmode_ramp.dat v(clk_cells) v(done) v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7)
+ v(b0) v(b1) v(b2) v(b3) v(b4)
echo "first_edge_s 2e-08" > testmode_ramp_timing.txt
echo "period_s 1e-08" >> testmode_ramp_timing.txt
echo "captures 288" >> testmode_ramp_timing.txt
.endc
.end
