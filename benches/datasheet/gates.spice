* STATIC SWITCH GATES
* Each switch gate is held through 50 ohm at vddd or at 0 by the state of its pair (1 steers the cell to
* outp), as the drivers' output stages hold them between clock edges, so a signal on vddd reaches the on
* gates alone. The decks set a code by altering the state sources.
vstate_t1 state_t1 0 0
bgate_p_t1 tp1_level 0 v = v(state_t1) * v(vddd)
bgate_n_t1 tn1_level 0 v = (1 - v(state_t1)) * v(vddd)
rtp1 tp1_level tp1 50
rtn1 tn1_level tn1 50
vstate_t2 state_t2 0 0
bgate_p_t2 tp2_level 0 v = v(state_t2) * v(vddd)
bgate_n_t2 tn2_level 0 v = (1 - v(state_t2)) * v(vddd)
rtp2 tp2_level tp2 50
rtn2 tn2_level tn2 50
vstate_t3 state_t3 0 0
bgate_p_t3 tp3_level 0 v = v(state_t3) * v(vddd)
bgate_n_t3 tn3_level 0 v = (1 - v(state_t3)) * v(vddd)
rtp3 tp3_level tp3 50
rtn3 tn3_level tn3 50
vstate_t4 state_t4 0 0
bgate_p_t4 tp4_level 0 v = v(state_t4) * v(vddd)
bgate_n_t4 tn4_level 0 v = (1 - v(state_t4)) * v(vddd)
rtp4 tp4_level tp4 50
rtn4 tn4_level tn4 50
vstate_t5 state_t5 0 0
bgate_p_t5 tp5_level 0 v = v(state_t5) * v(vddd)
bgate_n_t5 tn5_level 0 v = (1 - v(state_t5)) * v(vddd)
rtp5 tp5_level tp5 50
rtn5 tn5_level tn5 50
vstate_t6 state_t6 0 0
bgate_p_t6 tp6_level 0 v = v(state_t6) * v(vddd)
bgate_n_t6 tn6_level 0 v = (1 - v(state_t6)) * v(vddd)
rtp6 tp6_level tp6 50
rtn6 tn6_level tn6 50
vstate_t7 state_t7 0 0
bgate_p_t7 tp7_level 0 v = v(state_t7) * v(vddd)
bgate_n_t7 tn7_level 0 v = (1 - v(state_t7)) * v(vddd)
rtp7 tp7_level tp7 50
rtn7 tn7_level tn7 50
vstate_b0 state_b0 0 0
bgate_p_b0 bp0_level 0 v = v(state_b0) * v(vddd)
bgate_n_b0 bn0_level 0 v = (1 - v(state_b0)) * v(vddd)
rbp0 bp0_level bp0 50
rbn0 bn0_level bn0 50
vstate_b1 state_b1 0 0
bgate_p_b1 bp1_level 0 v = v(state_b1) * v(vddd)
bgate_n_b1 bn1_level 0 v = (1 - v(state_b1)) * v(vddd)
rbp1 bp1_level bp1 50
rbn1 bn1_level bn1 50
vstate_b2 state_b2 0 0
bgate_p_b2 bp2_level 0 v = v(state_b2) * v(vddd)
bgate_n_b2 bn2_level 0 v = (1 - v(state_b2)) * v(vddd)
rbp2 bp2_level bp2 50
rbn2 bn2_level bn2 50
vstate_b3 state_b3 0 0
bgate_p_b3 bp3_level 0 v = v(state_b3) * v(vddd)
bgate_n_b3 bn3_level 0 v = (1 - v(state_b3)) * v(vddd)
rbp3 bp3_level bp3 50
rbn3 bn3_level bn3 50
vstate_b4 state_b4 0 0
bgate_p_b4 bp4_level 0 v = v(state_b4) * v(vddd)
bgate_n_b4 bn4_level 0 v = (1 - v(state_b4)) * v(vddd)
rbp4 bp4_level bp4 50
rbn4 bn4_level bn4 50
