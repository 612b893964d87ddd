v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {iopin.sym} -400 -340 0 0 {name=p3 lab=SENSE}
C {iopin.sym} -400 -310 0 0 {name=p4 lab=VRING}
C {ipin.sym} -400 -280 0 0 {name=p5 lab=PRE_N}
C {ipin.sym} -400 -250 0 0 {name=p6 lab=REL}
C {ipin.sym} -400 -220 0 0 {name=p7 lab=REL_N}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MPRE L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l2 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} -20 -150 0 0 {name=l3 sig_type=std_logic lab=PRE_N}
C {lab_pin.sym} 20 -150 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {W=16 nf=4: 270 ohm at ss, 1.62 V, 0 C; 100 pF with 200 ohm of electrode settles in 8 time constants in 4 clk cycles} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MNREL L=0.15 W=8 nf=2 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 320 130 0 0 {name=l6 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 280 100 0 0 {name=l7 sig_type=std_logic lab=REL}
C {lab_pin.sym} 320 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 600 100 0 0 {name=MPREL L=0.15 W=16 nf=4 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 0 {name=l9 sig_type=std_logic lab=SENSE}
C {lab_pin.sym} 620 130 0 0 {name=l10 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 580 100 0 0 {name=l11 sig_type=std_logic lab=REL_N}
C {lab_pin.sym} 620 100 0 0 {name=l12 sig_type=std_logic lab=VDD}
T {release gate: 190 ohm at 0.5 V and 260 ohm at VDD, 5 kohm at worst near 1 V (ss, 1.62 V, 0 C), where the ring draws only 2 uA} 340 180 0 0 0.2 0.2 {}
