v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {devices/ipin.sym} -300 -400 0 0 {name=p1 lab=d}
C {devices/ipin.sym} -300 -370 0 0 {name=p2 lab=clk}
C {devices/ipin.sym} -300 -340 0 0 {name=p3 lab=off}
C {devices/opin.sym} -300 -310 0 0 {name=p4 lab=sp}
C {devices/opin.sym} -300 -280 0 0 {name=p5 lab=sn}
C {devices/iopin.sym} -300 -250 0 0 {name=p6 lab=vddd}
C {devices/iopin.sym} -300 -220 0 0 {name=p7 lab=vss}
T {CLOCK PHASES} 0 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -400 0 0 {name=Mclock_n_up L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -430 0 1 {name=l1 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -20 -400 0 0 {name=l2 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -370 0 1 {name=l3 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 20 -400 0 1 {name=l4 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 -300 0 0 {name=Mclock_n_down L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -330 0 1 {name=l5 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} -20 -300 0 0 {name=l6 sig_type=std_logic lab=clk}
C {devices/lab_pin.sym} 20 -270 0 1 {name=l7 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 -300 0 1 {name=l8 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -400 0 0 {name=Mclock_p_up L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 -430 0 1 {name=l9 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 180 -400 0 0 {name=l10 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 220 -370 0 1 {name=l11 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 220 -400 0 1 {name=l12 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 -300 0 0 {name=Mclock_p_down L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 -330 0 1 {name=l13 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 180 -300 0 0 {name=l14 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 220 -270 0 1 {name=l15 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 -300 0 1 {name=l16 sig_type=std_logic lab=vss}
T {INPUT BUFFER} 0 -180 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 -100 0 0 {name=Mdata_n_up L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -130 0 1 {name=l17 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -20 -100 0 0 {name=l18 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 -70 0 1 {name=l19 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 20 -100 0 1 {name=l20 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=Mdata_n_down L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 -30 0 1 {name=l21 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} -20 0 0 0 {name=l22 sig_type=std_logic lab=d}
C {devices/lab_pin.sym} 20 30 0 1 {name=l23 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 0 0 1 {name=l24 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 200 -100 0 0 {name=Mdata_p_up L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 -130 0 1 {name=l25 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 180 -100 0 0 {name=l26 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 220 -70 0 1 {name=l27 sig_type=std_logic lab=data_p}
C {devices/lab_pin.sym} 220 -100 0 1 {name=l28 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 200 0 0 0 {name=Mdata_p_down L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 220 -30 0 1 {name=l29 sig_type=std_logic lab=data_p}
C {devices/lab_pin.sym} 180 0 0 0 {name=l30 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 220 30 0 1 {name=l31 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 220 0 0 1 {name=l32 sig_type=std_logic lab=vss}
T {MASTER LATCH, OPEN WHILE CLK IS LOW} 500 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 500 -400 0 0 {name=Mmaster_a_pass_n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -430 0 1 {name=l33 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 480 -400 0 0 {name=l34 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 520 -370 0 1 {name=l35 sig_type=std_logic lab=data_p}
C {devices/lab_pin.sym} 520 -400 0 1 {name=l36 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -400 0 0 {name=Mmaster_a_pass_p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -430 0 1 {name=l37 sig_type=std_logic lab=data_p}
C {devices/lab_pin.sym} 680 -400 0 0 {name=l38 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 720 -370 0 1 {name=l39 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 720 -400 0 1 {name=l40 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 500 -250 0 0 {name=Mmaster_b_pass_n L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -280 0 1 {name=l41 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 480 -250 0 0 {name=l42 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 520 -220 0 1 {name=l43 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 520 -250 0 1 {name=l44 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -250 0 0 {name=Mmaster_b_pass_p L=0.15 W=1 nf=1 mult=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -280 0 1 {name=l45 sig_type=std_logic lab=data_n}
C {devices/lab_pin.sym} 680 -250 0 0 {name=l46 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 720 -220 0 1 {name=l47 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 720 -250 0 1 {name=l48 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 -100 0 0 {name=Mmaster_keep_a_up L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -130 0 1 {name=l49 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 480 -100 0 0 {name=l50 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 520 -70 0 1 {name=l51 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 520 -100 0 1 {name=l52 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 500 0 0 0 {name=Mmaster_keep_a_down L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 -30 0 1 {name=l53 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 480 0 0 0 {name=l54 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 520 30 0 1 {name=l55 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 0 0 1 {name=l56 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 -100 0 0 {name=Mmaster_keep_b_up L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -130 0 1 {name=l57 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 680 -100 0 0 {name=l58 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 720 -70 0 1 {name=l59 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 720 -100 0 1 {name=l60 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 0 0 0 {name=Mmaster_keep_b_down L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 -30 0 1 {name=l61 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 680 0 0 0 {name=l62 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 720 30 0 1 {name=l63 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 0 0 1 {name=l64 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 500 100 0 0 {name=Mmaster_drive_a_up L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 70 0 1 {name=l65 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 480 100 0 0 {name=l66 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 520 130 0 1 {name=l67 sig_type=std_logic lab=pass_a}
C {devices/lab_pin.sym} 520 100 0 1 {name=l68 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 500 200 0 0 {name=Mmaster_drive_a_down L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 520 170 0 1 {name=l69 sig_type=std_logic lab=pass_a}
C {devices/lab_pin.sym} 480 200 0 0 {name=l70 sig_type=std_logic lab=master_b}
C {devices/lab_pin.sym} 520 230 0 1 {name=l71 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 520 200 0 1 {name=l72 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 700 100 0 0 {name=Mmaster_drive_b_up L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 70 0 1 {name=l73 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 680 100 0 0 {name=l74 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 720 130 0 1 {name=l75 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 720 100 0 1 {name=l76 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 700 200 0 0 {name=Mmaster_drive_b_down L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 720 170 0 1 {name=l77 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 680 200 0 0 {name=l78 sig_type=std_logic lab=master_a}
C {devices/lab_pin.sym} 720 230 0 1 {name=l79 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 720 200 0 1 {name=l80 sig_type=std_logic lab=vss}
T {SLAVE LATCH, OPEN WHILE CLK IS HIGH} 1000 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -400 0 0 {name=Mslave_a_pass_n L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 -430 0 1 {name=l81 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 980 -400 0 0 {name=l82 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1020 -370 0 1 {name=l83 sig_type=std_logic lab=pass_a}
C {devices/lab_pin.sym} 1020 -400 0 1 {name=l84 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -400 0 0 {name=Mslave_a_pass_p L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -430 0 1 {name=l85 sig_type=std_logic lab=pass_a}
C {devices/lab_pin.sym} 1180 -400 0 0 {name=l86 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1220 -370 0 1 {name=l87 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1220 -400 0 1 {name=l88 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 -250 0 0 {name=Mslave_b_pass_n L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 -280 0 1 {name=l89 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 980 -250 0 0 {name=l90 sig_type=std_logic lab=clk_p}
C {devices/lab_pin.sym} 1020 -220 0 1 {name=l91 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 1020 -250 0 1 {name=l92 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -250 0 0 {name=Mslave_b_pass_p L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -280 0 1 {name=l93 sig_type=std_logic lab=pass_b}
C {devices/lab_pin.sym} 1180 -250 0 0 {name=l94 sig_type=std_logic lab=clk_n}
C {devices/lab_pin.sym} 1220 -220 0 1 {name=l95 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1220 -250 0 1 {name=l96 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1000 -100 0 0 {name=Mslave_keep_a_up L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 -130 0 1 {name=l97 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 980 -100 0 0 {name=l98 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1020 -70 0 1 {name=l99 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1020 -100 0 1 {name=l100 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1000 0 0 0 {name=Mslave_keep_a_down L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1020 -30 0 1 {name=l101 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 980 0 0 0 {name=l102 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1020 30 0 1 {name=l103 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1020 0 0 1 {name=l104 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 -100 0 0 {name=Mslave_keep_b_up L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -130 0 1 {name=l105 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1180 -100 0 0 {name=l106 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1220 -70 0 1 {name=l107 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1220 -100 0 1 {name=l108 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=Mslave_keep_b_down L=0.6 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1220 -30 0 1 {name=l109 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1180 0 0 0 {name=l110 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1220 30 0 1 {name=l111 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1220 0 0 1 {name=l112 sig_type=std_logic lab=vss}
T {FORCE OFF} 0 220 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 300 0 0 {name=Menable_up L=0.15 W=0.84 nf=1 mult=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 270 0 1 {name=l113 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} -20 300 0 0 {name=l114 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 330 0 1 {name=l115 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 20 300 0 1 {name=l116 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=Menable_down L=0.15 W=0.42 nf=1 mult=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 20 370 0 1 {name=l117 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} -20 400 0 0 {name=l118 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 20 430 0 1 {name=l119 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 20 400 0 1 {name=l120 sig_type=std_logic lab=vss}
T {OUTPUT SP} 1500 -480 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 -400 0 0 {name=Mup_p_enable L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 -430 0 1 {name=l121 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1480 -400 0 0 {name=l122 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1520 -370 0 1 {name=l123 sig_type=std_logic lab=pull_up_p}
C {devices/lab_pin.sym} 1520 -400 0 1 {name=l124 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -400 0 0 {name=Mup_p_release L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1720 -430 0 1 {name=l125 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1680 -400 0 0 {name=l126 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 1720 -370 0 1 {name=l127 sig_type=std_logic lab=up_p_series}
C {devices/lab_pin.sym} 1720 -400 0 1 {name=l128 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 -300 0 0 {name=Mup_p_data L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1720 -330 0 1 {name=l129 sig_type=std_logic lab=up_p_series}
C {devices/lab_pin.sym} 1680 -300 0 0 {name=l130 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1720 -270 0 1 {name=l131 sig_type=std_logic lab=pull_up_p}
C {devices/lab_pin.sym} 1720 -300 0 1 {name=l132 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 -150 0 0 {name=Mup_p_data_n L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 -180 0 1 {name=l133 sig_type=std_logic lab=pull_up_p}
C {devices/lab_pin.sym} 1480 -150 0 0 {name=l134 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1520 -120 0 1 {name=l135 sig_type=std_logic lab=up_p_common}
C {devices/lab_pin.sym} 1520 -150 0 1 {name=l136 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 -150 0 0 {name=Mup_p_release_n L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1720 -180 0 1 {name=l137 sig_type=std_logic lab=pull_up_p}
C {devices/lab_pin.sym} 1680 -150 0 0 {name=l138 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 1720 -120 0 1 {name=l139 sig_type=std_logic lab=up_p_common}
C {devices/lab_pin.sym} 1720 -150 0 1 {name=l140 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 -50 0 0 {name=Mup_p_enable_n L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 -80 0 1 {name=l141 sig_type=std_logic lab=up_p_common}
C {devices/lab_pin.sym} 1580 -50 0 0 {name=l142 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1620 -20 0 1 {name=l143 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 -50 0 1 {name=l144 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1950 -400 0 0 {name=Mdrive_sp L=0.15 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1970 -430 0 1 {name=l145 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1930 -400 0 0 {name=l146 sig_type=std_logic lab=pull_up_p}
C {devices/lab_pin.sym} 1970 -370 0 1 {name=l147 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1970 -400 0 1 {name=l148 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -250 0 0 {name=Msense_sp L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1970 -280 0 1 {name=l149 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 1930 -250 0 0 {name=l150 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 1970 -220 0 1 {name=l151 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 1970 -250 0 1 {name=l152 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 -150 0 0 {name=Mdata_sp L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1970 -180 0 1 {name=l153 sig_type=std_logic lab=stack_p}
C {devices/lab_pin.sym} 1930 -150 0 0 {name=l154 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1970 -120 0 1 {name=l155 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 -150 0 1 {name=l156 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 -250 0 0 {name=Moff_sp L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2170 -280 0 1 {name=l157 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2130 -250 0 0 {name=l158 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2170 -220 0 1 {name=l159 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2170 -250 0 1 {name=l160 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2350 -400 0 0 {name=Mrelease_p_up L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2370 -430 0 1 {name=l161 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2330 -400 0 0 {name=l162 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2370 -370 0 1 {name=l163 sig_type=std_logic lab=release_p}
C {devices/lab_pin.sym} 2370 -400 0 1 {name=l164 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 -300 0 0 {name=Mrelease_p_down L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2370 -330 0 1 {name=l165 sig_type=std_logic lab=release_p}
C {devices/lab_pin.sym} 2330 -300 0 0 {name=l166 sig_type=std_logic lab=sp}
C {devices/lab_pin.sym} 2370 -270 0 1 {name=l167 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 -300 0 1 {name=l168 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2550 -400 0 0 {name=Msense_p_up L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2570 -430 0 1 {name=l169 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2530 -400 0 0 {name=l170 sig_type=std_logic lab=release_p}
C {devices/lab_pin.sym} 2570 -370 0 1 {name=l171 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 2570 -400 0 1 {name=l172 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 -300 0 0 {name=Msense_p_down L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2570 -330 0 1 {name=l173 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 2530 -300 0 0 {name=l174 sig_type=std_logic lab=release_p}
C {devices/lab_pin.sym} 2570 -270 0 1 {name=l175 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 -300 0 1 {name=l176 sig_type=std_logic lab=vss}
T {OUTPUT SN} 1500 120 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1500 200 0 0 {name=Mup_n_enable L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 170 0 1 {name=l177 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1480 200 0 0 {name=l178 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1520 230 0 1 {name=l179 sig_type=std_logic lab=pull_up_n}
C {devices/lab_pin.sym} 1520 200 0 1 {name=l180 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 200 0 0 {name=Mup_n_release L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1720 170 0 1 {name=l181 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1680 200 0 0 {name=l182 sig_type=std_logic lab=release_p}
C {devices/lab_pin.sym} 1720 230 0 1 {name=l183 sig_type=std_logic lab=up_n_series}
C {devices/lab_pin.sym} 1720 200 0 1 {name=l184 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1700 300 0 0 {name=Mup_n_data L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1720 270 0 1 {name=l185 sig_type=std_logic lab=up_n_series}
C {devices/lab_pin.sym} 1680 300 0 0 {name=l186 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1720 330 0 1 {name=l187 sig_type=std_logic lab=pull_up_n}
C {devices/lab_pin.sym} 1720 300 0 1 {name=l188 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1500 450 0 0 {name=Mup_n_data_n L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1520 420 0 1 {name=l189 sig_type=std_logic lab=pull_up_n}
C {devices/lab_pin.sym} 1480 450 0 0 {name=l190 sig_type=std_logic lab=slave_b}
C {devices/lab_pin.sym} 1520 480 0 1 {name=l191 sig_type=std_logic lab=up_n_common}
C {devices/lab_pin.sym} 1520 450 0 1 {name=l192 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1700 450 0 0 {name=Mup_n_release_n L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1720 420 0 1 {name=l193 sig_type=std_logic lab=pull_up_n}
C {devices/lab_pin.sym} 1680 450 0 0 {name=l194 sig_type=std_logic lab=release_p}
C {devices/lab_pin.sym} 1720 480 0 1 {name=l195 sig_type=std_logic lab=up_n_common}
C {devices/lab_pin.sym} 1720 450 0 1 {name=l196 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1600 550 0 0 {name=Mup_n_enable_n L=0.15 W=6 nf=1 mult=1 ad=1.74 as=1.74 pd=12.58 ps=12.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1620 520 0 1 {name=l197 sig_type=std_logic lab=up_n_common}
C {devices/lab_pin.sym} 1580 550 0 0 {name=l198 sig_type=std_logic lab=enable}
C {devices/lab_pin.sym} 1620 580 0 1 {name=l199 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1620 550 0 1 {name=l200 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1950 200 0 0 {name=Mdrive_sn L=0.15 W=48 nf=4 mult=1 ad=6.96 as=10.44 pd=49.16 ps=73.74 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1970 170 0 1 {name=l201 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 1930 200 0 0 {name=l202 sig_type=std_logic lab=pull_up_n}
C {devices/lab_pin.sym} 1970 230 0 1 {name=l203 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1970 200 0 1 {name=l204 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 1950 350 0 0 {name=Msense_sn L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1970 320 0 1 {name=l205 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 1930 350 0 0 {name=l206 sig_type=std_logic lab=sense_p}
C {devices/lab_pin.sym} 1970 380 0 1 {name=l207 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 1970 350 0 1 {name=l208 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 1950 450 0 0 {name=Mdata_sn L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 1970 420 0 1 {name=l209 sig_type=std_logic lab=stack_n}
C {devices/lab_pin.sym} 1930 450 0 0 {name=l210 sig_type=std_logic lab=slave_a}
C {devices/lab_pin.sym} 1970 480 0 1 {name=l211 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 1970 450 0 1 {name=l212 sig_type=std_logic lab=vss}
C {sky130_fd_pr/nfet_01v8.sym} 2150 350 0 0 {name=Moff_sn L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2170 320 0 1 {name=l213 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2130 350 0 0 {name=l214 sig_type=std_logic lab=off}
C {devices/lab_pin.sym} 2170 380 0 1 {name=l215 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2170 350 0 1 {name=l216 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2350 200 0 0 {name=Mrelease_n_up L=0.15 W=3 nf=1 mult=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2370 170 0 1 {name=l217 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2330 200 0 0 {name=l218 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2370 230 0 1 {name=l219 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2370 200 0 1 {name=l220 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2350 300 0 0 {name=Mrelease_n_down L=0.15 W=1.5 nf=1 mult=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2370 270 0 1 {name=l221 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2330 300 0 0 {name=l222 sig_type=std_logic lab=sn}
C {devices/lab_pin.sym} 2370 330 0 1 {name=l223 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2370 300 0 1 {name=l224 sig_type=std_logic lab=vss}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 2550 200 0 0 {name=Msense_n_up L=0.15 W=4 nf=1 mult=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 model=pfet_01v8_hvt spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2570 170 0 1 {name=l225 sig_type=std_logic lab=vddd}
C {devices/lab_pin.sym} 2530 200 0 0 {name=l226 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2570 230 0 1 {name=l227 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 2570 200 0 1 {name=l228 sig_type=std_logic lab=vddd}
C {sky130_fd_pr/nfet_01v8.sym} 2550 300 0 0 {name=Msense_n_down L=0.15 W=2 nf=1 mult=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 model=nfet_01v8 spiceprefix=X
lvs_format="@spiceprefix@name @pinlist sky130_fd_pr__@model L=@L W=@W nf=@nf ad=@ad as=@as pd=@pd ps=@ps"}
C {devices/lab_pin.sym} 2570 270 0 1 {name=l229 sig_type=std_logic lab=sense_n}
C {devices/lab_pin.sym} 2530 300 0 0 {name=l230 sig_type=std_logic lab=release_n}
C {devices/lab_pin.sym} 2570 330 0 1 {name=l231 sig_type=std_logic lab=vss}
C {devices/lab_pin.sym} 2570 300 0 1 {name=l232 sig_type=std_logic lab=vss}
T {each output rises at once and falls only after the other output has risen,} 0 620 0 0 0.3 0.3 {}
T {so the switch gates cross near vddd and a cell never has both switches off} 0 650 0 0 0.3 0.3 {}
T {every PMOS is hvt, because the standard pfet at L=0.15 leaks about 50 nA/um at ff_085C_1v98} 0 780 0 0 0.3 0.3 {}
T {every device repeats the LVS format with ad, as, pd and ps, because the kit} 0 700 0 0 0.3 0.3 {}
T {symbol drops them there and ngspice would take zero junctions} 0 730 0 0 0.3 0.3 {}
T {4.5 um of gate on clk} 0 -450 0 0 0.25 0.25 {}
T {3/1.5 um: a falling d writes master_b high through data_n against the keeper nfet, which sinks} 0 -240 0 0 0.25 0.25 {}
T {about 50 uA at ss, so the pull-up must give several times that} 0 -220 0 0 0.25 0.25 {}
T {keepers at L=0.6 so that the pass gates overwrite them at ss} 500 -450 0 0 0.25 0.25 {}
T {not L=0.5: the kit bin of pfet_01v8_hvt for L 0.25 to 0.5 and W 0.42 to 0.55 leaks 18 nA to 6 uA off at ss} 500 -430 0 0 0.25 0.25 {}
T {2/4 um drive the slave pass gates} 500 60 0 0 0.25 0.25 {}
T {3/4 um pass gates set the slave rise} 1000 -450 0 0 0.25 0.25 {}
T {minimum, off is not timed} 0 250 0 0 0.25 0.25 {}
T {6 um pull the 48 um gate down in 80 ps at ss} 1500 -450 0 0 0.25 0.25 {}
T {48 um in 4 fingers, MSB to LSB skew near 10 ps at ss} 1950 -450 0 0 0.25 0.25 {}
T {4 um stack falls in 100 ps} 1950 -100 0 0 0.25 0.25 {}
T {2 um holds 0 V while off} 2150 -300 0 0 0.25 0.25 {}
T {release trips near mid-supply} 2350 -450 0 0 0.25 0.25 {}
T {6 um pull the 48 um gate down in 80 ps at ss} 1500 150 0 0 0.25 0.25 {}
T {48 um in 4 fingers, MSB to LSB skew near 10 ps at ss} 1950 150 0 0 0.25 0.25 {}
T {4 um stack falls in 100 ps} 1950 500 0 0 0.25 0.25 {}
T {2 um holds 0 V while off} 2150 300 0 0 0.25 0.25 {}
T {release trips near mid-supply} 2350 150 0 0 0.25 0.25 {}
