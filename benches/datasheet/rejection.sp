vinca supply rejection of vdda and vddd into the differential output at codes 128 and 255

.include benches/fixture.spice

* SUPPLIES
* The loads return to vdda, as in the application. The bench reference keeps a supply of its own.
vdda vdda 0 dc {vdd} ac 1
vddd vddd 0 dc {vdd} ac 0
vbench vbench 0 {vdd}

* REFERENCE, POWER-DOWN AND BIAS
* pd, clk and test_en are low, so the iref switch and the isolation switches conduct as in operation.
xiref iref vbench bench_iref
xpower 0 iref iin vbn_m vbc_m vbn vbc off 0 clk_cells 0 clk_seq ready vdda vddd 0 0 seq_reset_n seq_select vinca_pd
xbias iin vbn_m vbc_m vdda 0 vinca_bias

* ARRAY AND LOADS
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array
xload outp outn vdda 0 vinca_load

.include benches/datasheet/gates.spice

.control
* The operating point fails every stepping under KLU and falls back to a transient one, so this deck
* takes the Sparse solver, which finds it directly.
option sparse
set numdgt = 10
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xpower.iso) v(xpower.open) v(iref) v(iin) v(vbench)

* CODE 128
foreach cell t1 t2 t3 t4
  alter vstate_$cell dc = 1
end
op
echo "code_128_outp_v $&v(outp)" > rejection_levels.txt
echo "code_128_outn_v $&v(outn)" >> rejection_levels.txt
echo "code_128_iso_v $&v(xpower.iso)" >> rejection_levels.txt
echo "code_128_open_v $&v(xpower.open)" >> rejection_levels.txt
ac dec 10 1k 100meg
let gain_re = real(v(outn) - v(outp))
let gain_im = imag(v(outn) - v(outp))
wrdata rejection_vdda_code_128.txt gain_re gain_im
alter @vdda[acmag] = 0
alter @vddd[acmag] = 1
ac dec 10 1k 100meg
let gain_re = real(v(outn) - v(outp))
let gain_im = imag(v(outn) - v(outp))
wrdata rejection_vddd_code_128.txt gain_re gain_im

* CODE 255
foreach cell t5 t6 t7 b0 b1 b2 b3 b4
  alter vstate_$cell dc = 1
end
op
echo "code_255_outp_v $&v(outp)" >> rejection_levels.txt
echo "code_255_outn_v $&v(outn)" >> rejection_levels.txt

* IREF PIN
* The pin voltage sets the compliance of a user's source. The margin is the bench reference's own.
let iref_pin_ua = abs(@m.xiref.xoutput.msky130_fd_pr__pfet_01v8[id]) * 1e6
let iref_source_margin = v(vbench) - v(iref) - abs(@m.xiref.xoutput.msky130_fd_pr__pfet_01v8[vdsat])
echo "iref_pin_v = $&v(iref)" > iref_pin.txt
echo "iref_pin_ua = $&iref_pin_ua" >> iref_pin.txt
echo "iref_source_margin_v = $&iref_source_margin" >> iref_pin.txt
let iref_switch = v(iref) - v(iin)
echo "iref_switch_v = $&iref_switch" >> iref_pin.txt
ac dec 10 1k 100meg
let gain_re = real(v(outn) - v(outp))
let gain_im = imag(v(outn) - v(outp))
wrdata rejection_vddd_code_255.txt gain_re gain_im
alter @vddd[acmag] = 0
alter @vdda[acmag] = 1
ac dec 10 1k 100meg
let gain_re = real(v(outn) - v(outp))
let gain_im = imag(v(outn) - v(outp))
wrdata rejection_vdda_code_255.txt gain_re gain_im
.endc
.end
