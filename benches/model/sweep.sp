vinca model: DC code sweep of vinca_bias and vinca_array into vinca_load
.include $SIGNOFF_HEADER
.include $SIGNOFF_NETLIST
.include $ROOT/benches/fixture.spice

* SUPPLIES
vanalog vdda 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE AND BIAS
xiref iin vbench bench_iref
xbias iin vbn vbc vdda 0 vinca_bias

* ARRAY AND LOADS
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array
xload outp outn vdda 0 vinca_load

.include $ROOT/benches/switch_gates.spice

.control
set num_threads=1
set numdgt=12
save v(outp) v(outn)

* CODES 0 TO 255
* Vectors made before the first op stay in the const plot, so the loop state survives each op.
let high = @vbench[dc]
let code = 0
while code < 256
  let unary = floor(code / 32)
  let t1 = high * (unary ge 1)
  let t2 = high * (unary ge 2)
  let t3 = high * (unary ge 3)
  let t4 = high * (unary ge 4)
  let t5 = high * (unary ge 5)
  let t6 = high * (unary ge 6)
  let t7 = high * (unary ge 7)
  let b0 = high * (floor(code / 1) - 2 * floor(code / 2))
  let b1 = high * (floor(code / 2) - 2 * floor(code / 4))
  let b2 = high * (floor(code / 4) - 2 * floor(code / 8))
  let b3 = high * (floor(code / 8) - 2 * floor(code / 16))
  let b4 = high * (floor(code / 16) - 2 * floor(code / 32))
  foreach cell t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4
    alter vp_$cell dc = $cell
    alter vn_$cell dc = high - $cell
  end
  op
  print code v(outp) v(outn) >> code_sweep.txt
  let code = code + 1
end
.endc
.end
