.subckt vinca_decoder d0 d1 d2 d3 d4 d5 d6 d7 seq0 seq1 seq2 seq3 seq4 seq5 seq6 seq7 test_en
+ t1 t2 t3 t4 t5 t6 t7 b0 b1 b2 b3 b4 vddd vss

* TEST MUX
xmux0 d0 seq0 test_en vss vss vddd vddd code0 sky130_fd_sc_hd__mux2_1
xmux1 d1 seq1 test_en vss vss vddd vddd code1 sky130_fd_sc_hd__mux2_1
xmux2 d2 seq2 test_en vss vss vddd vddd code2 sky130_fd_sc_hd__mux2_1
xmux3 d3 seq3 test_en vss vss vddd vddd code3 sky130_fd_sc_hd__mux2_1
xmux4 d4 seq4 test_en vss vss vddd vddd code4 sky130_fd_sc_hd__mux2_1
xmux5 d5 seq5 test_en vss vss vddd vddd code5 sky130_fd_sc_hd__mux2_1
xmux6 d6 seq6 test_en vss vss vddd vddd code6 sky130_fd_sc_hd__mux2_1
xmux7 d7 seq7 test_en vss vss vddd vddd code7 sky130_fd_sc_hd__mux2_1

* THERMOMETER DECODER
* Every output is one two-stage kit gate, so t4 takes a buffer rather than a bare wire.
xtherm1 code5 code6 code7 vss vss vddd vddd t1 sky130_fd_sc_hd__or3_1
xtherm2 code6 code7 vss vss vddd vddd t2 sky130_fd_sc_hd__or2_1
xtherm3 code6 code5 code7 vss vss vddd vddd t3 sky130_fd_sc_hd__a21o_1
xtherm4 code7 vss vss vddd vddd t4 sky130_fd_sc_hd__buf_1
xtherm5 code6 code5 code7 vss vss vddd vddd t5 sky130_fd_sc_hd__o21a_1
xtherm6 code6 code7 vss vss vddd vddd t6 sky130_fd_sc_hd__and2_1
xtherm7 code5 code6 code7 vss vss vddd vddd t7 sky130_fd_sc_hd__and3_1

* BINARY BUFFERS
* buf_1 has the same two stages as the thermometer gates. The residual mismatch comes from the
* fan-out of code5 to code7 and only eats setup time, because every bit is retimed in its driver.
xbinary0 code0 vss vss vddd vddd b0 sky130_fd_sc_hd__buf_1
xbinary1 code1 vss vss vddd vddd b1 sky130_fd_sc_hd__buf_1
xbinary2 code2 vss vss vddd vddd b2 sky130_fd_sc_hd__buf_1
xbinary3 code3 vss vss vddd vddd b3 sky130_fd_sc_hd__buf_1
xbinary4 code4 vss vss vddd vddd b4 sky130_fd_sc_hd__buf_1

* ESTIMATED WIRE LOADS
* The kit netlists carry no junction areas, so these plain capacitors stand for both the wiring
* and the missing drain junctions. Mux outputs are local wires, decoder outputs run to the drivers.
cwire_code0 code0 vss 4f
cwire_code1 code1 vss 4f
cwire_code2 code2 vss 4f
cwire_code3 code3 vss 4f
cwire_code4 code4 vss 4f
cwire_code5 code5 vss 8f
cwire_code6 code6 vss 8f
cwire_code7 code7 vss 8f
cwire_t1 t1 vss 12f
cwire_t2 t2 vss 12f
cwire_t3 t3 vss 12f
cwire_t4 t4 vss 12f
cwire_t5 t5 vss 12f
cwire_t6 t6 vss 12f
cwire_t7 t7 vss 12f
cwire_b0 b0 vss 12f
cwire_b1 b1 vss 12f
cwire_b2 b2 vss 12f
cwire_b3 b3 vss 12f
cwire_b4 b4 vss 12f

.ends vinca_decoder
