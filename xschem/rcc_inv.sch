v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -200 -200 0 0 {name=p1 lab=VDD}
C {iopin.sym} -200 -160 0 0 {name=p2 lab=VSS}
C {ipin.sym} -200 -120 0 0 {name=p3 lab=A}
C {opin.sym} -200 -80 0 0 {name=p4 lab=Y}
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -170 0 0 {name=l1 sig_type=std_logic lab=Y}
C {lab_pin.sym} 80 -200 2 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -230 0 0 {name=l3 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W=0.42: minimum, PH has a full period to settle} 160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 520 -200 0 0 {name=M2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 540 -230 0 0 {name=l5 sig_type=std_logic lab=Y}
C {lab_pin.sym} 500 -200 2 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 540 -170 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 540 -200 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=0.42: minimum} 580 -240 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l9 sig_type=std_logic lab=Y}
C {lab_pin.sym} -200 230 0 0 {name=l10 sig_type=std_logic lab=VSS}
