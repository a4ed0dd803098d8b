vinca output compliance: outp swept at full scale, extracted array and mirror

.include benches/fixture.spice

* SUPPLIES
vanalog vdda 0 {vdd}
vddd vddd 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE AND BIAS
xiref iref vbench bench_iref
viin iref iin 0
xbias iin vbn vbc vdda 0 vinca_bias

* ARRAY
* Every cell steers to outp, which a source sweeps, and outn sits in its load.
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array
voutp outp 0 {vdd}
xload load_p outn vdda 0 vinca_load

.include benches/datasheet/gates.spice

.control
set numdgt = 10
set wr_singlescale
set wr_vecnames
save i(voutp) i(viin) v(vdda)

foreach cell t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4
  alter vstate_$cell dc = 1
end

* OPERATING POINT
op
echo "supply_v $&v(vdda)" > compliance_levels.txt
echo "iin_a $&i(viin)" >> compliance_levels.txt

* SWEEP OF OUTP
* The sweep stops at vdda, which the load never exceeds.
let top = v(vdda)
dc voutp 0 $&top 2m
let outp_a = -i(voutp)
wrdata compliance.txt outp_a
.endc
.end
