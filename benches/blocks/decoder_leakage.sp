vinca_decoder and the driver row, supply current in power-down
.csparam half_supply={vdd/2}

* SUPPLIES
* The decoder and the twelve drivers take separate vddd sources so that each current is read alone.
vddd vddd 0 {vdd}
vddd_row vddd_row 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* PINS
* Code 10000000 with test_en low, the clock stopped low and off high.
xpin7 bench vss vss bench bench d7 sky130_fd_sc_hd__buf_2
xpin_low vss vss vss bench bench low sky130_fd_sc_hd__buf_2
xpin_off bench vss vss bench bench off sky130_fd_sc_hd__buf_2

* DECODER
xdecoder low low low low low low low d7 low low low low low low low low low
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd vss vinca_decoder

* DRIVER ROW
xdriver_t1 t1 low off tp1 tn1 vddd_row vss vinca_driver
xdriver_t2 t2 low off tp2 tn2 vddd_row vss vinca_driver
xdriver_t3 t3 low off tp3 tn3 vddd_row vss vinca_driver
xdriver_t4 t4 low off tp4 tn4 vddd_row vss vinca_driver
xdriver_t5 t5 low off tp5 tn5 vddd_row vss vinca_driver
xdriver_t6 t6 low off tp6 tn6 vddd_row vss vinca_driver
xdriver_t7 t7 low off tp7 tn7 vddd_row vss vinca_driver
xdriver_b0 b0 low off bp0 bn0 vddd_row vss vinca_driver
xdriver_b1 b1 low off bp1 bn1 vddd_row vss vinca_driver
xdriver_b2 b2 low off bp2 bn2 vddd_row vss vinca_driver
xdriver_b3 b3 low off bp3 bn3 vddd_row vss vinca_driver
xdriver_b4 b4 low off bp4 bn4 vddd_row vss vinca_driver

.control
save i(vddd) i(vddd_row) v(t4) v(t7) v(tp4)
tran 10p 200n 0 1n
meas tran current_decoder avg i(vddd) from=100n to=200n
meas tran current_row avg i(vddd_row) from=100n to=200n
meas tran level_t4 find v(t4) at=200n
meas tran level_t7 find v(t7) at=200n
meas tran level_tp4 find v(tp4) at=200n
let decoder_leakage_na = -current_decoder * 1e9
let driver_row_leakage_na = -current_row * 1e9
echo "decoder_leakage_na = $&decoder_leakage_na"
echo "driver_row_leakage_na = $&driver_row_leakage_na"
echo "level_t4_v = $&level_t4"
echo "level_t7_v = $&level_t7"
echo "level_tp4_v = $&level_tp4"
.endc

.end
