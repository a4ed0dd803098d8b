vinca output impedance of outp at codes 0, 128 and 255, extracted array and mirror

.include benches/fixture.spice

* SUPPLIES
vanalog vdda 0 {vdd}
vload vdda_load 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE, POWER-DOWN AND BIAS
* pd, clk and test_en are low, so the iref switch and the isolation switches conduct as in operation.
xiref iref vbench bench_iref
xpower 0 iref iin vbn_m vbc_m vbn vbc off 0 clk_cells 0 clk_seq ready vdda vddd 0 0 seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias

* ARRAY
* outp is held by a source at the level of each code in its load, with the small signal on it.
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array
voutp outp 0 dc {vdd} ac 1
xload load_p outn vdda_load 0 vinca_load

.include benches/datasheet/gates.spice

.control
set numdgt = 10
set wr_singlescale
set wr_vecnames
save i(voutp) v(vdda)

* The supply is kept as a variable because vectors die with their plot.
op
let supply = v(vdda)
set supply = $&supply

* CODE 0
op
echo "code_0_outp_a $&i(voutp)" > impedance_levels.txt
ac dec 10 1 1g
let admittance_re = -real(i(voutp))
let admittance_im = -imag(i(voutp))
wrdata impedance_code_0.txt admittance_re admittance_im

* CODE 128
* One unit is 3.90625 uA, so outp sits 128 units times 400 ohm below vdda.
foreach cell t1 t2 t3 t4
  alter vstate_$cell dc = 1
end
let level = $supply - 128 * 3.90625e-6 * 400
alter voutp dc = $&level
op
echo "code_128_outp_a $&i(voutp)" >> impedance_levels.txt
ac dec 10 1 1g
let admittance_re = -real(i(voutp))
let admittance_im = -imag(i(voutp))
wrdata impedance_code_128.txt admittance_re admittance_im

* CODE 255
foreach cell t5 t6 t7 b0 b1 b2 b3 b4
  alter vstate_$cell dc = 1
end
let level = $supply - 255 * 3.90625e-6 * 400
alter voutp dc = $&level
op
echo "code_255_outp_a $&i(voutp)" >> impedance_levels.txt
ac dec 10 1 1g
let admittance_re = -real(i(voutp))
let admittance_im = -imag(i(voutp))
wrdata impedance_code_255.txt admittance_re admittance_im
.endc
.end
