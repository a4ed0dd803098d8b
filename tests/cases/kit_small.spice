* Three cells in the pin order of the kit's own subcircuits, with stand-in devices

.subckt sky130_fd_sc_hd__inv_1 A VGND VNB VPB VPWR Y
X0 VGND A Y VNB sky130_fd_pr__nfet_01v8 w=650000u l=150000u
X1 VPWR A Y VPB sky130_fd_pr__pfet_01v8_hvt w=1e+06u l=150000u
.ends

.subckt sky130_fd_sc_hd__dfrtn_1 CLK_N D RESET_B VGND VNB VPB VPWR
+ Q
X0 a_1 CLK_N VGND VNB sky130_fd_pr__nfet_01v8 w=420000u l=150000u
X1 a_1 CLK_N VPWR VPB sky130_fd_pr__pfet_01v8_hvt w=640000u l=150000u
X2 Q a_1 D RESET_B sky130_fd_sc_hd__inv_1
.ends

.subckt sky130_fd_sc_hd__tapvpwrvgnd_1 VGND VPWR
.ends
