vinca_driver setup time of d to the rising clock edge
.csparam half_supply={vdd/2}
.param lead=1n

* SUPPLIES
vddd vddd 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* PINS
* d rises once, lead before the source edge of the second clock, and the search steps lead down.
vsource_clk source_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vsource_d source_d 0 pulse(0 {vdd} {15n - lead} 100p 100p 20n 40n)
xpin_clk source_clk vss vss bench bench clk sky130_fd_sc_hd__clkbuf_4
xpin_d source_d vss vss bench bench d sky130_fd_sc_hd__buf_2
xpin_off vss vss vss bench bench off sky130_fd_sc_hd__buf_2
cwire_clk clk vss 30f
cwire_d d vss 12f

* DRIVER UNDER TEST
xdriver d clk off sp sn vddd vss vinca_driver

* STAND-IN SWITCH PAIR
* Gate load of an MSB switch pair with source and drain grounded, which is close to full channel charge.
xswitch_p vss sp vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
xswitch_n vss sn vss vss sky130_fd_pr__nfet_01v8 L=0.15 W=16 nf=1 ad=4.64 as=4.64 pd=32.58 ps=32.58
cwire_sp sp vss 10f
cwire_sn sn vss 10f

.control
save v(clk) v(d) v(sp) v(sn)
let step = 25e-12
let lead_now = 1e-9
let reference_delay = 0
let setup_ps = 1e6
let delay_at_setup_ns = 0
let count = 0
* Setup is the smallest d-to-clk time whose clk-to-crossing delay stays within 10% of the delay with 1 ns of lead.
repeat 36
  alterparam lead = $&lead_now
  reset
  tran 2p 18n 0 10p
  let diff = v(sp) - v(sn)
  let t_data = 0
  let t_clock = 0
  let t_cross = 0
  let out_level = 0
  meas tran t_data when v(d)=half_supply rise=1
  meas tran t_clock when v(clk)=half_supply rise=2
  meas tran out_level find v(sp) at=17.9n
  if out_level > half_supply
    meas tran t_cross when diff=0 cross=last from=15n to=17.9n
    * A failed measure leaves t_cross at 0. Near the setup edge sp can pass half the supply while sn
    * is still high, so a gate level alone does not show that the pair crossed in the window.
    if t_cross > t_clock
      let delay_now = t_cross - t_clock
      if count = 0
        let reference_delay = delay_now
      end
      if delay_now < 1.1 * reference_delay
        let setup_ps = (t_clock - t_data) * 1e12
        let delay_at_setup_ns = delay_now * 1e9
      end
    end
  end
  let count = count + 1
  let lead_now = lead_now - step
end
let reference_delay_ns = reference_delay * 1e9
echo "delay_ns = $&reference_delay_ns"
echo "setup_ps = $&setup_ps"
echo "delay_at_setup_ns = $&delay_at_setup_ns"
.endc

.end
