vinca_load resistance and capacitance

vsupply vdda 0 {vdd}
xload outp outn vdda 0 vinca_load

* FULL-SCALE SINK ON OUTP, AC PROBE ON OUTN
isink outp 0 1m
iprobe 0 outn dc 0 ac 1

.control
save v(vdda) v(outp) v(outn)
op
let load_ohm = (v(vdda) - v(outp)) / 1m
echo "load_ohm = $&load_ohm"
echo "output_low_v = $&v(outp)"

* 400 ohm is 40 times the 10 ohm reactance at 16 GHz, so |Z| reads the capacitor within 0.1%.
ac lin 1 16g 16g
let load_pf = 1e12 / (2 * 3.14159265 * 16e9 * mag(v(outn)))
echo "load_pf = $&load_pf"
.endc
.end
