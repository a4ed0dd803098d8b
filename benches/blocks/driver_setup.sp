vinca_driver setup time of a rising and a falling d to the rising clock edge
.csparam half_supply={vdd/2}
.param lead=1n

* SUPPLIES
vddd vddd 0 {vdd}
vbench bench 0 {vdd}
vground vss 0 0

* PINS
* d rises lead before the source edge of the second clock and falls lead before the third, and the
* search steps lead down to past the edge.
vsource_clk source_clk 0 pulse(0 {vdd} 5n 100p 100p 4.9n 10n)
vsource_d source_d 0 pulse(0 {vdd} {15n - lead} 100p 100p 9.9n 40n)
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
let first_lead = 2.5e-9
let lead_now = first_lead
let reference_rise = 0
let reference_fall = 0
let setup_rise_ps = 1e6
let setup_fall_ps = 1e6
let delay_rise_at_setup_ns = 0
let delay_fall_at_setup_ns = 0
let closing_rise_ps = -1e6
let closing_fall_ps = -1e6
let count = 0
* Setup is the smallest d-to-clk time whose clk-to-crossing delay stays within 10% of the delay with
* first_lead, for each edge of d on its own. The window closes at the largest d-to-clk time whose edge the
* pair does not take at that clock edge.
repeat 120
  alterparam lead = $&lead_now
  reset
  tran 2p 28n 0 10p
  let diff = v(sp) - v(sn)

  * RISING D, SECOND CLOCK EDGE
  let t_data = 0
  let t_clock = 0
  let t_cross = 0
  let out_level = 0
  meas tran t_data when v(d)=half_supply rise=1
  meas tran t_clock when v(clk)=half_supply rise=2
  meas tran out_level find v(sp) at=17.9n
  if out_level <= half_supply
    if closing_rise_ps = -1e6
      let closing_rise_ps = (t_clock - t_data) * 1e12
    end
  end
  if out_level > half_supply
    meas tran t_cross when diff=0 cross=last from=15n to=17.9n
    * A failed measure leaves t_cross at 0. Near the setup edge sp can pass half the supply while sn
    * is still high, so a gate level alone does not show that the pair crossed in the window.
    if t_cross > t_clock
      let delay_now = t_cross - t_clock
      if count = 0
        let reference_rise = delay_now
      end
      if delay_now < 1.1 * reference_rise
        let setup_rise_ps = (t_clock - t_data) * 1e12
        let delay_rise_at_setup_ns = delay_now * 1e9
      end
    end
  end

  * FALLING D, THIRD CLOCK EDGE
  let t_data = 0
  let t_clock = 0
  let t_cross = 0
  let out_level = 0
  meas tran t_data when v(d)=half_supply fall=1
  meas tran t_clock when v(clk)=half_supply rise=3
  meas tran out_level find v(sn) at=27.9n
  if out_level <= half_supply
    if closing_fall_ps = -1e6
      let closing_fall_ps = (t_clock - t_data) * 1e12
    end
  end
  if out_level > half_supply
    meas tran t_cross when diff=0 cross=last from=25n to=27.9n
    if t_cross > t_clock
      let delay_now = t_cross - t_clock
      if count = 0
        let reference_fall = delay_now
      end
      if delay_now < 1.1 * reference_fall
        let setup_fall_ps = (t_clock - t_data) * 1e12
        let delay_fall_at_setup_ns = delay_now * 1e9
      end
    end
  end

  let count = count + 1
  let lead_now = lead_now - step
end
* A figure whose reference crossing or setup was not found is left unprinted, so that a reader fails.
let delay_rise_ns = reference_rise * 1e9
let delay_fall_ns = reference_fall * 1e9
if reference_rise > 0
  echo "delay_rise_ns = $&delay_rise_ns"
end
if reference_fall > 0
  echo "delay_fall_ns = $&delay_fall_ns"
end
if setup_rise_ps < 1e6
  echo "setup_rise_ps = $&setup_rise_ps"
  echo "delay_rise_at_setup_ns = $&delay_rise_at_setup_ns"
end
if setup_fall_ps < 1e6
  echo "setup_fall_ps = $&setup_fall_ps"
  echo "delay_fall_at_setup_ns = $&delay_fall_at_setup_ns"
end
if closing_rise_ps > -1e6
  echo "closing_rise_ps = $&closing_rise_ps"
end
if closing_fall_ps > -1e6
  echo "closing_fall_ps = $&closing_fall_ps"
end
.endc

.end
