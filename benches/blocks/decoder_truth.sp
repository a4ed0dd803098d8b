vinca_decoder through every MSB code in functional and test mode
.csparam half_supply={vdd/2}

* SUPPLIES
vddd vddd 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* PINS
* Three bits count through the eight MSB codes every 80 ns. test_en rises at 80 ns, and the
* sequencer pins carry the inverted count, so the mux shows up as a reversed order.
vsource_bit0 source_bit0 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
vsource_bit1 source_bit1 0 pulse(0 {vdd} 20n 100p 100p 19.9n 40n)
vsource_bit2 source_bit2 0 pulse(0 {vdd} 40n 100p 100p 39.9n 80n)
vsource_test source_test 0 pwl(0 0 80n 0 80.1n {vdd})
xpin_d0 source_bit0 vss vss bench bench d0 sky130_fd_sc_hd__buf_2
xpin_d1 source_bit0 vss vss bench bench d1 sky130_fd_sc_hd__buf_2
xpin_d2 source_bit0 vss vss bench bench d2 sky130_fd_sc_hd__buf_2
xpin_d3 source_bit0 vss vss bench bench d3 sky130_fd_sc_hd__buf_2
xpin_d4 source_bit0 vss vss bench bench d4 sky130_fd_sc_hd__buf_2
xpin_d5 source_bit0 vss vss bench bench d5 sky130_fd_sc_hd__buf_2
xpin_d6 source_bit1 vss vss bench bench d6 sky130_fd_sc_hd__buf_2
xpin_d7 source_bit2 vss vss bench bench d7 sky130_fd_sc_hd__buf_2
xpin_seq_low source_bit0 vss vss bench bench seq_low sky130_fd_sc_hd__inv_2
xpin_seq5 source_bit0 vss vss bench bench seq5 sky130_fd_sc_hd__inv_2
xpin_seq6 source_bit1 vss vss bench bench seq6 sky130_fd_sc_hd__inv_2
xpin_seq7 source_bit2 vss vss bench bench seq7 sky130_fd_sc_hd__inv_2
xpin_test source_test vss vss bench bench test_en sky130_fd_sc_hd__buf_2

* DECODER
xdecoder d0 d1 d2 d3 d4 d5 d6 d7 seq_low seq_low seq_low seq_low seq_low seq5 seq6 seq7 test_en
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd vss vinca_decoder

* DRIVER INPUTS
xdriver_t1 t1 vss vss tp1 tn1 vddd vss vinca_driver
xdriver_t2 t2 vss vss tp2 tn2 vddd vss vinca_driver
xdriver_t3 t3 vss vss tp3 tn3 vddd vss vinca_driver
xdriver_t4 t4 vss vss tp4 tn4 vddd vss vinca_driver
xdriver_t5 t5 vss vss tp5 tn5 vddd vss vinca_driver
xdriver_t6 t6 vss vss tp6 tn6 vddd vss vinca_driver
xdriver_t7 t7 vss vss tp7 tn7 vddd vss vinca_driver
xdriver_b0 b0 vss vss bp0 bn0 vddd vss vinca_driver
xdriver_b1 b1 vss vss bp1 bn1 vddd vss vinca_driver
xdriver_b2 b2 vss vss bp2 bn2 vddd vss vinca_driver
xdriver_b3 b3 vss vss bp3 bn3 vddd vss vinca_driver
xdriver_b4 b4 vss vss bp4 bn4 vddd vss vinca_driver

.control
save v(t1) v(t2) v(t3) v(t4) v(t5) v(t6) v(t7) v(b0) v(b1) v(b2) v(b3) v(b4)
tran 20p 160n 0 200p

* One sample 8 ns into each 10 ns code, compared with the expected outputs.
let errors = 0
let sample = 0
while sample lt 16
  let count = sample - 8 * floor(sample / 8)
  let low_bit = sample - 2 * floor(sample / 2)
  let code = count
  let lsb = low_bit
  if sample gt 7
    let code = 7 - count
    let lsb = 1 - low_bit
  end
  let at_time = (10 * sample + 8) * 1e-9
  let t1_level = 0
  let t2_level = 0
  let t3_level = 0
  let t4_level = 0
  let t5_level = 0
  let t6_level = 0
  let t7_level = 0
  let b0_level = 0
  let b4_level = 0
  meas tran t1_level find v(t1) at=$&at_time
  meas tran t2_level find v(t2) at=$&at_time
  meas tran t3_level find v(t3) at=$&at_time
  meas tran t4_level find v(t4) at=$&at_time
  meas tran t5_level find v(t5) at=$&at_time
  meas tran t6_level find v(t6) at=$&at_time
  meas tran t7_level find v(t7) at=$&at_time
  meas tran b0_level find v(b0) at=$&at_time
  meas tran b4_level find v(b4) at=$&at_time
  let errors = errors + ((t1_level gt half_supply) ne (code ge 1))
  let errors = errors + ((t2_level gt half_supply) ne (code ge 2))
  let errors = errors + ((t3_level gt half_supply) ne (code ge 3))
  let errors = errors + ((t4_level gt half_supply) ne (code ge 4))
  let errors = errors + ((t5_level gt half_supply) ne (code ge 5))
  let errors = errors + ((t6_level gt half_supply) ne (code ge 6))
  let errors = errors + ((t7_level gt half_supply) ne (code ge 7))
  let errors = errors + ((b0_level gt half_supply) ne (lsb gt 0.5))
  let errors = errors + ((b4_level gt half_supply) ne (lsb gt 0.5))
  let sample = sample + 1
end
echo "decoder_errors = $&errors"
.endc

.end
