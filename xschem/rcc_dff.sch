v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=D}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=CLK}
C {ipin.sym} -200 -40 0 0 {name=p5 lab=RST_N}
C {opin.sym} -200 0 0 0 {name=p6 lab=Q}
C {opin.sym} -200 40 0 0 {name=p7 lab=QN}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l1 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 80 -200 2 0 {name=l2 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 -230 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W=0.42: minimum, clock load} 160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -230 0 0 {name=l5 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 500 -200 2 0 {name=l6 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 540 -170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 -230 0 0 {name=l9 sig_type=std_logic lab=D}
C {lab_pin.sym} 920 -200 2 0 {name=l10 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 960 -170 0 0 {name=l11 sig_type=std_logic lab=master_in}
C {lab_pin.sym} 960 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W=0.42: minimum, clock load} 1000 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 1360 -200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -170 0 0 {name=l13 sig_type=std_logic lab=master_in}
C {lab_pin.sym} 1340 -200 2 0 {name=l14 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 1380 -230 0 0 {name=l15 sig_type=std_logic lab=D}
C {lab_pin.sym} 1380 -200 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {W=0.42: minimum, clock load} 1420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 30 0 0 {name=l17 sig_type=std_logic lab=master}
C {lab_pin.sym} 80 0 2 0 {name=l18 sig_type=std_logic lab=master_in}
C {lab_pin.sym} 120 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {W=0.42: minimum} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l21 sig_type=std_logic lab=master}
C {lab_pin.sym} 500 0 2 0 {name=l22 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 540 -30 0 0 {name=l23 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {W=0.42: minimum} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 0 0 0 {name=M7 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 -30 0 0 {name=l25 sig_type=std_logic lab=master}
C {lab_pin.sym} 920 0 2 0 {name=l26 sig_type=std_logic lab=master_in}
C {lab_pin.sym} 960 30 0 0 {name=l27 sig_type=std_logic lab=master_stack}
C {lab_pin.sym} 960 0 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 1000 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -30 0 0 {name=l29 sig_type=std_logic lab=master_stack}
C {lab_pin.sym} 1340 0 2 0 {name=l30 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 1380 30 0 0 {name=l31 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 1420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 230 0 0 {name=l33 sig_type=std_logic lab=master_keep_p}
C {lab_pin.sym} 80 200 2 0 {name=l34 sig_type=std_logic lab=master}
C {lab_pin.sym} 120 170 0 0 {name=l35 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 200 0 0 {name=l36 sig_type=std_logic lab=VDD}
T {W=0.42: keeper} 160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 230 0 0 {name=l37 sig_type=std_logic lab=master_in}
C {lab_pin.sym} 500 200 2 0 {name=l38 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 540 170 0 0 {name=l39 sig_type=std_logic lab=master_keep_p}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=VDD}
T {W=0.42: keeper, clock load} 580 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 200 0 0 {name=M11 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 170 0 0 {name=l41 sig_type=std_logic lab=master_in}
C {lab_pin.sym} 920 200 2 0 {name=l42 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 960 230 0 0 {name=l43 sig_type=std_logic lab=master_keep_n}
C {lab_pin.sym} 960 200 0 0 {name=l44 sig_type=std_logic lab=VSS}
T {W=0.42: keeper, clock load} 1000 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 200 0 0 {name=M12 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 170 0 0 {name=l45 sig_type=std_logic lab=master_keep_n}
C {lab_pin.sym} 1340 200 2 0 {name=l46 sig_type=std_logic lab=master}
C {lab_pin.sym} 1380 230 0 0 {name=l47 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 200 0 0 {name=l48 sig_type=std_logic lab=VSS}
T {W=0.42: keeper} 1420 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 400 0 0 {name=M13 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 370 0 0 {name=l49 sig_type=std_logic lab=master}
C {lab_pin.sym} 80 400 2 0 {name=l50 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 120 430 0 0 {name=l51 sig_type=std_logic lab=slave_in}
C {lab_pin.sym} 120 400 0 0 {name=l52 sig_type=std_logic lab=VSS}
T {W=0.42: minimum, clock load} 160 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 400 0 0 {name=M14 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 430 0 0 {name=l53 sig_type=std_logic lab=slave_in}
C {lab_pin.sym} 500 400 2 0 {name=l54 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 540 370 0 0 {name=l55 sig_type=std_logic lab=master}
C {lab_pin.sym} 540 400 0 0 {name=l56 sig_type=std_logic lab=VDD}
T {W=0.42: minimum, clock load} 580 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 400 0 0 {name=M15 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 430 0 0 {name=l57 sig_type=std_logic lab=Q}
C {lab_pin.sym} 920 400 2 0 {name=l58 sig_type=std_logic lab=slave_in}
C {lab_pin.sym} 960 370 0 0 {name=l59 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 400 0 0 {name=l60 sig_type=std_logic lab=VDD}
T {W=0.42: minimum} 1000 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 400 0 0 {name=M16 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 370 0 0 {name=l61 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1340 400 2 0 {name=l62 sig_type=std_logic lab=slave_in}
C {lab_pin.sym} 1380 430 0 0 {name=l63 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 400 0 0 {name=l64 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 1420 360 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 600 0 0 {name=M17 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 630 0 0 {name=l65 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 80 600 2 0 {name=l66 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 570 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 600 0 0 {name=l68 sig_type=std_logic lab=VDD}
T {W=0.42: keeper} 160 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 600 0 0 {name=M18 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 630 0 0 {name=l69 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 500 600 2 0 {name=l70 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 540 570 0 0 {name=l71 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 540 600 0 0 {name=l72 sig_type=std_logic lab=VDD}
T {W=0.42: keeper, reset pull-up} 580 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 600 0 0 {name=M19 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 630 0 0 {name=l73 sig_type=std_logic lab=slave_in}
C {lab_pin.sym} 920 600 2 0 {name=l74 sig_type=std_logic lab=CLK}
C {lab_pin.sym} 960 570 0 0 {name=l75 sig_type=std_logic lab=slave_keep_p}
C {lab_pin.sym} 960 600 0 0 {name=l76 sig_type=std_logic lab=VDD}
T {W=0.42: keeper, clock load} 1000 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 600 0 0 {name=M20 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 570 0 0 {name=l77 sig_type=std_logic lab=slave_in}
C {lab_pin.sym} 1340 600 2 0 {name=l78 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} 1380 630 0 0 {name=l79 sig_type=std_logic lab=slave_keep_n}
C {lab_pin.sym} 1380 600 0 0 {name=l80 sig_type=std_logic lab=VSS}
T {W=0.42: keeper, clock load} 1420 560 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 800 0 0 {name=M21 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 770 0 0 {name=l81 sig_type=std_logic lab=slave_keep_n}
C {lab_pin.sym} 80 800 2 0 {name=l82 sig_type=std_logic lab=Q}
C {lab_pin.sym} 120 830 0 0 {name=l83 sig_type=std_logic lab=slave_stack}
C {lab_pin.sym} 120 800 0 0 {name=l84 sig_type=std_logic lab=VSS}
T {W=0.42: keeper} 160 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 800 0 0 {name=M22 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 770 0 0 {name=l85 sig_type=std_logic lab=slave_stack}
C {lab_pin.sym} 500 800 2 0 {name=l86 sig_type=std_logic lab=RST_N}
C {lab_pin.sym} 540 830 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 800 0 0 {name=l88 sig_type=std_logic lab=VSS}
T {W=0.42: keeper} 580 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 800 0 0 {name=M23 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 830 0 0 {name=l89 sig_type=std_logic lab=QN}
C {lab_pin.sym} 920 800 2 0 {name=l90 sig_type=std_logic lab=Q}
C {lab_pin.sym} 960 770 0 0 {name=l91 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 960 800 0 0 {name=l92 sig_type=std_logic lab=VDD}
T {W=0.42: minimum, QN drives one gate or none} 1000 760 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 800 0 0 {name=M24 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 770 0 0 {name=l93 sig_type=std_logic lab=QN}
C {lab_pin.sym} 1340 800 2 0 {name=l94 sig_type=std_logic lab=Q}
C {lab_pin.sym} 1380 830 0 0 {name=l95 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 800 0 0 {name=l96 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 1420 760 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l97 sig_type=std_logic lab=clk_n}
C {lab_pin.sym} -200 230 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 290 0 0 {name=l99 sig_type=std_logic lab=Q}
C {lab_pin.sym} -200 350 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -200 410 0 0 {name=l101 sig_type=std_logic lab=QN}
C {lab_pin.sym} -200 470 0 0 {name=l102 sig_type=std_logic lab=VSS}
