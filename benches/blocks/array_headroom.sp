vinca_array headroom at full scale into its loads

* BENCH REFERENCE CURRENT
* A wider mirror than the shared fixture, because that one leaves saturation at the 1.25 V pin
* at ss_n40C_1v62 and delivers 27 uA, which would flatter the headroom.
.subckt bench_reference iref vbench
ireference nref 0 31.25u
xreference nref nref vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xoutput iref nref vbench vbench sky130_fd_pr__pfet_01v8 w=16 l=2 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cpin iref 0 0.5p
.ends bench_reference

* SUPPLIES
vanalog vdda 0 {vdd}
vbench vbench 0 {vdd}

* REFERENCE AND BIAS
xiref iref vbench bench_reference
vmeter iref iin 0
xbias iin vbn vbc vdda 0 vinca_bias

* ARRAY AND LOADS
xarray outp outn tp1 tp2 tp3 tp4 tp5 tp6 tp7 tn1 tn2 tn3 tn4 tn5 tn6 tn7
+ bp0 bp1 bp2 bp3 bp4 bn0 bn1 bn2 bn3 bn4 vbn vbc 0 vinca_array
xload load_p outn vdda 0 vinca_load
vsense load_p outp 0

* EVERY CELL TO OUTP
* Code 255 puts outp at its lowest level and the MSB switch at its largest current.
vgate_p gate_p 0 {vdd}
vgate_n gate_n 0 0
rtp1 gate_p tp1 50
rtp2 gate_p tp2 50
rtp3 gate_p tp3 50
rtp4 gate_p tp4 50
rtp5 gate_p tp5 50
rtp6 gate_p tp6 50
rtp7 gate_p tp7 50
rbp0 gate_p bp0 50
rbp1 gate_p bp1 50
rbp2 gate_p bp2 50
rbp3 gate_p bp3 50
rbp4 gate_p bp4 50
rtn1 gate_n tn1 50
rtn2 gate_n tn2 50
rtn3 gate_n tn3 50
rtn4 gate_n tn4 50
rtn5 gate_n tn5 50
rtn6 gate_n tn6 50
rtn7 gate_n tn7 50
rbn0 gate_n bn0 50
rbn1 gate_n bn1 50
rbn2 gate_n bn2 50
rbn3 gate_n bn3 50
rbn4 gate_n bn4 50

.control
save v(outp) v(vbn) v(vbc) v(xarray.common_t7) v(xarray.drain_r01_c01) i(vmeter) i(vsense)
op

* NODE VOLTAGES
let iin_ua = i(vmeter) * 1e6
let outp_ma = i(vsense) * 1e3
echo "iin_ua = $&iin_ua"
echo "outp_ma = $&outp_ma"
let common_t7_v = v(xarray.common_t7)
let outp_v = v(outp)
let vbn_v = v(vbn)
let vbc_v = v(vbc)
let source_vds = v(xarray.drain_r01_c01)
let cascode_vds = v(xarray.common_t7) - v(xarray.drain_r01_c01)
let switch_vds = v(outp) - v(xarray.common_t7)
echo "common_t7_v = $&common_t7_v"
echo "outp_v = $&outp_v"
echo "vbn_v = $&vbn_v"
echo "vbc_v = $&vbc_v"
echo "source_vds_v = $&source_vds"
echo "cascode_vds_v = $&cascode_vds"
echo "switch_vds_v = $&switch_vds"

* SATURATION MARGINS OF ONE T7 UNIT
* Once the array is drawn its extracted devices are renumbered, and these probes then need --schematic.
let source_vdsat = @m.xarray.xsource_t7_r01_c01.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_vdsat = @m.xarray.xcascode_t7_r01_c01.msky130_fd_pr__nfet_01v8[vdsat]
let switch_vdsat = @m.xarray.xswitch_outp_t7.msky130_fd_pr__nfet_01v8[vdsat]
let source_gm = @m.xarray.xsource_t7_r01_c01.msky130_fd_pr__nfet_01v8[gm]
let source_id = @m.xarray.xsource_t7_r01_c01.msky130_fd_pr__nfet_01v8[id]
let source_margin = source_vds - source_vdsat
let cascode_margin = cascode_vds - cascode_vdsat
let switch_margin = switch_vds - switch_vdsat
let source_gm_id = source_gm / source_id
echo "source_vdsat_v = $&source_vdsat"
echo "cascode_vdsat_v = $&cascode_vdsat"
echo "source_margin_v = $&source_margin"
echo "cascode_margin_v = $&cascode_margin"
echo "switch_margin_v = $&switch_margin"
echo "source_gm_id = $&source_gm_id"
.endc
.end
