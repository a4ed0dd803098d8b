vinca model: reference current into the iref pin through vinca_pd, as the macro takes it
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

* SUPPLIES
vanalog vdda 0 {vdd}
vdigital vddd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE THROUGH THE POWER-DOWN STAGE
* pd, clk and test_en low and rst_n high, as in a functional run.
xiref iref_source vbench bench_iref
vpin iref_source iref_pin 0
vpd pd 0 0
vclk clk 0 0
vtest test_en 0 0
vreset rst_n 0 {vdd}
xpd pd iref_pin iin vbn_m vbc_m vbn vbc off clk clk_cells test_en clk_seq ready vdda vddd 0
+ rst_n seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias

.control
set num_threads=1
set numdgt=12
save i(vpin) v(off)
op
let iref = i(vpin)
print iref > iref_current.txt
print v(off)
.endc
.end
