vinca_bias mirror ratio and headroom of one array unit

* SUPPLIES
vdda vdda 0 {vdd}
vbench bench 0 {vdd}

* REFERENCE CURRENT
* The bench mirror's own Vds error leaves iref about 1% low, so the ratio is taken against the measured pin current.
ibench pgate 0 31.25u
xpdiode pgate pgate bench bench sky130_fd_pr__pfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
xpout iref pgate bench bench sky130_fd_pr__pfet_01v8 L=2 W=24 nf=1 ad=6.96 as=6.96 pd=48.58 ps=48.58
vsense iref iin 0

* DEVICE UNDER TEST
xdut iin vbn_m vbc_m vdda 0 vinca_bias

* ONE ARRAY UNIT
vdrain drain 0 0.75
xunit_cascode drain vbc_m mid 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xunit_source mid vbn_m 0 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

* LOW COMMON NODE
* A second unit with its drain at 0.70 V, the lowest switch common node at ss_n40C_1v62.
vlow low 0 0.70
xlow_cascode low vbc_m lowmid 0 sky130_fd_pr__nfet_01v8 L=0.5 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38
xlow_source lowmid vbn_m 0 0 sky130_fd_pr__nfet_01v8 L=4.8 W=1.4 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38

.control
op
let iunit = -i(vdrain)
let iin = i(vsense)
let ratio_error = (8*iunit/iin - 1)*100
let nominal_error = (iunit/3.90625e-6 - 1)*100
let source_headroom = v(lowmid) - @m.xlow_source.msky130_fd_pr__nfet_01v8[vdsat]
let cascode_headroom = v(low) - v(lowmid) - @m.xlow_cascode.msky130_fd_pr__nfet_01v8[vdsat]
* The reference cascode carries the unit current at the same source voltage, so the unit's Vdsat stands for its own.
let reference_cascode_headroom = v(vbn_m) - v(xdut.mid1) - @m.xlow_cascode.msky130_fd_pr__nfet_01v8[vdsat]
let bench_headroom = v(bench) - v(iref) - abs(@m.xpout.msky130_fd_pr__pfet_01v8[vdsat])
let iunit_ua = iunit*1e6
let iin_ua = iin*1e6
echo "iunit_ua = $&iunit_ua"
echo "iin_ua = $&iin_ua"
echo "ratio_error_pct = $&ratio_error"
echo "nominal_error_pct = $&nominal_error"
echo "vbn_v = $&v(vbn_m)"
echo "vbc_v = $&v(vbc_m)"
echo "source_vds_v = $&v(lowmid)"
echo "source_headroom_v = $&source_headroom"
echo "cascode_headroom_v = $&cascode_headroom"
echo "reference_cascode_headroom_v = $&reference_cascode_headroom"
echo "bench_headroom_v = $&bench_headroom"
.endc
.end
