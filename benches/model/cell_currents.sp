vinca model: DC cell currents of vinca_bias and vinca_array, outputs held at the mid-scale level
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

* SUPPLIES
vanalog vdda 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE AND BIAS
* The mirror's input current is read at iin, so that the model's full scale can follow iref.
xiref iref vbench bench_iref
viin iref iin 0
xbias iin vbn vbc vdda 0 vinca_bias

* ARRAY
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array

* OUTPUTS HELD AT MID-SCALE
* 0.2 V is half of the full-scale drop across 400 ohm.
voutp outp 0 {vdd - 0.2}
voutn outn 0 {vdd - 0.2}

* LOAD AT THE MID-SCALE DROP
* A copy of the load apart from the array sinks half the full-scale current on each side.
xload probe_p probe_n vdda 0 vinca_load
isink_p probe_p 0 500u
isink_n probe_n 0 500u

.include $ROOT/benches/switch_gates.spice

.control
set num_threads=1
set numdgt=12
save i(voutp) i(voutn) i(viin) v(vbench) v(vdda) v(probe_p) v(probe_n)

* ALL CELLS TO OUTN
op
let high = v(vbench)
set high = $&high
let off = -i(voutp)
print off > cell_currents.txt
let iin = i(viin)
print iin > reference_current.txt
let load_outp = (v(vdda) - v(probe_p)) / 500u
let load_outn = (v(vdda) - v(probe_n)) / 500u
print load_outp load_outn > load.txt

* EACH CELL TO OUTP IN TURN
foreach cell t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4
  alter vp_$cell dc = $high
  alter vn_$cell dc = 0
  op
  let $cell = -i(voutp)
  print $cell >> cell_currents.txt
  alter vp_$cell dc = 0
  alter vn_$cell dc = $high
end
.endc
.end
