* SWITCH GATES OF VINCA_ARRAY
* Every cell starts steered to outn, and the DC decks alter one pair at a time.
vp_t1 tp1 0 0
vn_t1 tn1 0 {vdd}
vp_t2 tp2 0 0
vn_t2 tn2 0 {vdd}
vp_t3 tp3 0 0
vn_t3 tn3 0 {vdd}
vp_t4 tp4 0 0
vn_t4 tn4 0 {vdd}
vp_t5 tp5 0 0
vn_t5 tn5 0 {vdd}
vp_t6 tp6 0 0
vn_t6 tn6 0 {vdd}
vp_t7 tp7 0 0
vn_t7 tn7 0 {vdd}
vp_b0 bp0 0 0
vn_b0 bn0 0 {vdd}
vp_b1 bp1 0 0
vn_b1 bn1 0 {vdd}
vp_b2 bp2 0 0
vn_b2 bn2 0 {vdd}
vp_b3 bp3 0 0
vn_b3 bn3 0 {vdd}
vp_b4 bp4 0 0
vn_b4 bn4 0 {vdd}
