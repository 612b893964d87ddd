v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=A}
C {ipin.sym} -200 -80 0 0 {name=p4 lab=B}
C {opin.sym} -200 -40 0 0 {name=p5 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l1 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 80 -200 2 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -230 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W=0.84: two in series} 160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 -200 0 0 {name=M2 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -170 0 0 {name=l5 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 500 -200 2 0 {name=l6 sig_type=std_logic lab=B}
C {lab_pin.sym} 540 -230 0 0 {name=l7 sig_type=std_logic lab=nor_mid}
C {lab_pin.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=VDD}
T {W=0.84: two in series} 580 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 940 -200 0 0 {name=M3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 -230 0 0 {name=l9 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 920 -200 2 0 {name=l10 sig_type=std_logic lab=A}
C {lab_pin.sym} 960 -170 0 0 {name=l11 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 960 -200 0 0 {name=l12 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 1000 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 -200 0 0 {name=M4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -230 0 0 {name=l13 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 1340 -200 2 0 {name=l14 sig_type=std_logic lab=B}
C {lab_pin.sym} 1380 -170 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1380 -200 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 1420 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 100 0 0 0 {name=M5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 30 0 0 {name=l17 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 80 0 2 0 {name=l18 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 120 -30 0 0 {name=l19 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 0 0 0 {name=l20 sig_type=std_logic lab=VDD}
T {W=0.84: two in series} 160 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 520 0 0 0 {name=M6 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 30 0 0 {name=l21 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 0 2 0 {name=l22 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -30 0 0 {name=l23 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 540 0 0 0 {name=l24 sig_type=std_logic lab=VDD}
T {W=0.84: two in series} 580 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 940 0 0 0 {name=M7 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 960 30 0 0 {name=l25 sig_type=std_logic lab=Y}
C {lab_pin.sym} 920 0 2 0 {name=l26 sig_type=std_logic lab=B}
C {lab_pin.sym} 960 -30 0 0 {name=l27 sig_type=std_logic lab=aoi_mid}
C {lab_pin.sym} 960 0 0 0 {name=l28 sig_type=std_logic lab=VDD}
T {W=0.84: two in series} 1000 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1360 0 0 0 {name=M8 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1380 -30 0 0 {name=l29 sig_type=std_logic lab=Y}
C {lab_pin.sym} 1340 0 2 0 {name=l30 sig_type=std_logic lab=A}
C {lab_pin.sym} 1380 30 0 0 {name=l31 sig_type=std_logic lab=aoi_stack}
C {lab_pin.sym} 1380 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {W=0.42: slow fall adds hold margin at FINISH} 1420 -40 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 200 0 0 {name=M9 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 170 0 0 {name=l33 sig_type=std_logic lab=aoi_stack}
C {lab_pin.sym} 80 200 2 0 {name=l34 sig_type=std_logic lab=B}
C {lab_pin.sym} 120 230 0 0 {name=l35 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 200 0 0 {name=l36 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 160 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 200 0 0 {name=M10 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 170 0 0 {name=l37 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 200 2 0 {name=l38 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} 540 230 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 200 0 0 {name=l40 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 580 160 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l41 sig_type=std_logic lab=nor_out}
C {lab_pin.sym} -200 230 0 0 {name=l42 sig_type=std_logic lab=VSS}
