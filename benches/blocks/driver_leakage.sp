vinca_driver supply current in power-down
.csparam half_supply={vdd/2}

* SUPPLIES
* Each driver has its own vddd source so that both stored states are read apart.
vddd_zero vddd_zero 0 {vdd}
vddd_one vddd_one 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* PINS
* off is raised and the clock stopped low after one edge has stored each driver's code.
vsource_clk source_clk 0 pwl(0 0 5n 0 5.1n {vdd} 10n {vdd} 10.1n 0)
vsource_off source_off 0 pwl(0 0 20n 0 20.1n {vdd})
xpin_clk source_clk vss vss bench bench clk sky130_fd_sc_hd__clkbuf_4
xpin_off source_off vss vss bench bench off sky130_fd_sc_hd__buf_2
xpin_zero vss vss vss bench bench d_zero sky130_fd_sc_hd__buf_2
xpin_one bench vss vss bench bench d_one sky130_fd_sc_hd__buf_2

* DRIVERS UNDER TEST
xdriver_zero d_zero clk off sp_zero sn_zero vddd_zero vss vinca_driver
xdriver_one d_one clk off sp_one sn_one vddd_one vss vinca_driver

* STAND-IN SWITCH GATES
xswitch_zero_p vss sp_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_zero_n vss sn_zero vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_one_p vss sp_one vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_one_n vss sn_one vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58

.control
save v(sp_zero) v(sn_zero) v(sp_one) v(sn_one) i(vddd_zero) i(vddd_one)
tran 10p 300n 0 1n
meas tran current_zero avg i(vddd_zero) from=200n to=300n
meas tran current_one avg i(vddd_one) from=200n to=300n
meas tran gate_zero max v(sp_zero) from=200n to=300n
meas tran gate_one max v(sn_one) from=200n to=300n
let leakage_zero_na = -current_zero * 1e9
let leakage_one_na = -current_one * 1e9
let leakage_na = max(leakage_zero_na, leakage_one_na)
let off_gate_max_v = max(gate_zero, gate_one)
echo "leakage_zero_na = $&leakage_zero_na"
echo "leakage_one_na = $&leakage_one_na"
echo "leakage_na = $&leakage_na"
echo "off_gate_max_v = $&off_gate_max_v"
.endc

.end
