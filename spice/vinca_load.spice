.subckt vinca_load outp outn vdda vss

* OUTPUT RESISTORS
* w=5.73 keeps the 1 mA full-scale current at 0.17 mA/um and the heads near 15% of the total.
* l=5.78 gives 400 ohm at 27 C (body 325 ohm/sq with tc1 0.51e-3/K from 30 C, heads 59 ohm).
xresistor_p vdda outp vss sky130_fd_pr__res_high_po w=5.73 l=5.78
xresistor_n vdda outn vss sky130_fd_pr__res_high_po w=5.73 l=5.78

* OUTPUT CAPACITORS
* w=l=22.21 gives 1.00 pF at 2 fF/um2 with the kit's 0.15 um edge growth
xcapacitor_p outp vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21
xcapacitor_n outn vss sky130_fd_pr__cap_mim_m3_1 w=22.21 l=22.21

.ends vinca_load
