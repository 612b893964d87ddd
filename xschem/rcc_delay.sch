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
C {sky130_fd_pr/pfet_01v8.sym} 100 -200 0 0 {name=M1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -230 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 80 -200 2 0 {name=l2 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -170 0 0 {name=l3 sig_type=std_logic lab=middle}
C {lab_pin.sym} 120 -200 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {L=1: the pair takes 0.7 to 1.5 ns against 0.12 to 0.27 ns through the XOR, so main sees a shadow toggle after the finish flip-flop sees the XOR} 160 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 100 -80 0 0 {name=M2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 120 -110 0 0 {name=l5 sig_type=std_logic lab=middle}
C {lab_pin.sym} 80 -80 2 0 {name=l6 sig_type=std_logic lab=A}
C {lab_pin.sym} 120 -50 0 0 {name=l7 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 120 -80 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {L=1: the pair takes 0.7 to 1.5 ns against 0.12 to 0.27 ns through the XOR, so main sees a shadow toggle after the finish flip-flop sees the XOR} 160 -120 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -200 0 0 {name=M3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -230 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -200 2 0 {name=l10 sig_type=std_logic lab=middle}
C {lab_pin.sym} 720 -170 0 0 {name=l11 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 -200 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {L=1: the pair takes 0.7 to 1.5 ns against 0.12 to 0.27 ns through the XOR, so main sees a shadow toggle after the finish flip-flop sees the XOR} 760 -240 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -80 0 0 {name=M4 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -110 0 0 {name=l13 sig_type=std_logic lab=Y}
C {lab_pin.sym} 680 -80 2 0 {name=l14 sig_type=std_logic lab=middle}
C {lab_pin.sym} 720 -50 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -80 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {L=1: the pair takes 0.7 to 1.5 ns against 0.12 to 0.27 ns through the XOR, so main sees a shadow toggle after the finish flip-flop sees the XOR} 760 -120 0 0 0.2 0.2 {}
C {lab_pin.sym} -200 170 0 0 {name=l17 sig_type=std_logic lab=Y}
C {lab_pin.sym} -200 230 0 0 {name=l18 sig_type=std_logic lab=VSS}
