vinca_testseq as routed, from reset through the first 40 codes of the ramp
.include benches/fixture.spice
.csparam half_supply={vdd/2}

* SUPPLIES
vddd vddd 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* PINS
* The clock rises every 10 ns from 20 ns, and rst_n is released at 12 ns while the clock is low, so
* rising edge k from 20 ns captures code k.
vsource_clk source_clk 0 pulse(0 {vdd} 20n 100p 100p 4.9n 10n)
vsource_reset source_reset 0 pwl(0 0 12n 0 12.1n {vdd})
xpin_clk source_clk clk bench bench_pin
xpin_reset source_reset rst_n bench bench_pin

* SEQUENCER
* seq loads the test mux of the decoder, and done a macro pin.
xsequencer clk rst_n seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 done vddd vss vinca_testseq
xmux0 vss seq0 vss vss vss vddd vddd mux0 sky130_fd_sc_hd__mux2_1
xmux1 vss seq1 vss vss vss vddd vddd mux1 sky130_fd_sc_hd__mux2_1
xmux2 vss seq2 vss vss vss vddd vddd mux2 sky130_fd_sc_hd__mux2_1
xmux3 vss seq3 vss vss vss vddd vddd mux3 sky130_fd_sc_hd__mux2_1
xmux4 vss seq4 vss vss vss vddd vddd mux4 sky130_fd_sc_hd__mux2_1
xmux5 vss seq5 vss vss vss vddd vddd mux5 sky130_fd_sc_hd__mux2_1
xmux6 vss seq6 vss vss vss vddd vddd mux6 sky130_fd_sc_hd__mux2_1
xmux7 vss seq7 vss vss vss vddd vddd mux7 sky130_fd_sc_hd__mux2_1
cdone done 0 20f

.control
save v(seq0) v(seq1) v(seq2) v(seq3) v(seq4) v(seq5) v(seq6) v(seq7) v(done) i(vddd)
tran 20p 420n 0 200p

* Each code is read 3 ns before the rising edge that captures it, where the decoder's share of the low
* phase begins, so a late seq counts as an error.
let errors = 0
let edge = 0
while edge lt 40
  let at_time = (20 + 10 * edge - 3) * 1e-9
  let code = 0
  let weight = 1
  let bit = 0
  while bit lt 8
    let level = 0
    meas tran level find v(seq$&bit) at=$&at_time
    let code = code + weight * (level gt half_supply)
    let weight = 2 * weight
    let bit = bit + 1
  end
  let done_level = 0
  meas tran done_level find v(done) at=$&at_time
  let errors = errors + (code ne edge) + (done_level gt half_supply)
  let edge = edge + 1
end
meas tran vddd_current avg i(vddd) from=20n to=420n
let idd_ua = -vddd_current * 1e6
echo "testseq_errors = $&errors"
echo "idd_ua = $&idd_ua"
.endc

.end
