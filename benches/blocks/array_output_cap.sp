vinca_array output capacitance

.include benches/fixture.spice

* SUPPLIES
vanalog vdda 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE AND BIAS
xiref iin vbench bench_iref
xbias iin vbn vbc vdda 0 vinca_bias

* ARRAY
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array

* OUTPUTS HELD AT THE LOWEST LEVEL, SMALL SIGNAL ON OUTP
voutp outp 0 dc {vdd - 0.45} ac 1
voutn outn 0 dc {vdd - 0.45}

* SWITCH GATES
* Every cell to outp, so outp sees every on switch and its common node.
vp_t1 tp1 0 {vdd}
vn_t1 tn1 0 0
vp_t2 tp2 0 {vdd}
vn_t2 tn2 0 0
vp_t3 tp3 0 {vdd}
vn_t3 tn3 0 0
vp_t4 tp4 0 {vdd}
vn_t4 tn4 0 0
vp_t5 tp5 0 {vdd}
vn_t5 tn5 0 0
vp_t6 tp6 0 {vdd}
vn_t6 tn6 0 0
vp_t7 tp7 0 {vdd}
vn_t7 tn7 0 0
vp_b0 bp0 0 {vdd}
vn_b0 bn0 0 0
vp_b1 bp1 0 {vdd}
vn_b1 bn1 0 0
vp_b2 bp2 0 {vdd}
vn_b2 bn2 0 0
vp_b3 bp3 0 {vdd}
vn_b3 bn3 0 0
vp_b4 bp4 0 {vdd}
vn_b4 bn4 0 0

.control
save i(voutp) i(voutn)

* 10 MHz takes in the common nodes behind the on switches, 1 GHz mostly the drains and wiring.
ac lin 1 10meg 10meg
let outp_10meg_pf = -imag(i(voutp)) / (2 * 3.14159265 * 10e6) * 1e12
echo "outp_10meg_pf = $&outp_10meg_pf"
ac lin 1 1g 1g
let outp_1g_pf = -imag(i(voutp)) / (2 * 3.14159265 * 1e9) * 1e12
echo "outp_1g_pf = $&outp_1g_pf"
.endc
.end
