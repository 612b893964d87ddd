v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=INA}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=INB}
C {opin.sym} -400 -280 0 0 {name=p5 lab=OUT}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 100 0 0 {name=MN1 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 70 0 0 {name=l1 sig_type=std_logic lab=OB}
C {lab_pin.sym} 20 130 0 0 {name=l2 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 100 0 0 {name=l3 sig_type=std_logic lab=INA}
C {lab_pin.sym} 20 100 0 0 {name=l4 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 300 100 0 0 {name=MN2 L=0.15 W=2 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 70 0 0 {name=l5 sig_type=std_logic lab=O}
C {lab_pin.sym} 320 130 0 0 {name=l6 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 100 0 0 {name=l7 sig_type=std_logic lab=INB}
C {lab_pin.sym} 320 100 0 0 {name=l8 sig_type=std_logic lab=VSS}
T {W=2 L=0.15 lvt: must win over the pull-ups with the ring taps at 0.6 V (fast_high_rc stop less 100 mV)} 40 160 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -150 0 0 {name=MP1 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -180 0 0 {name=l9 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 20 -120 0 0 {name=l10 sig_type=std_logic lab=OB}
C {lab_pin.sym} -20 -150 0 0 {name=l11 sig_type=std_logic lab=O}
C {lab_pin.sym} 20 -150 0 0 {name=l12 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 300 -150 0 0 {name=MP2 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -180 0 0 {name=l13 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 320 -120 0 0 {name=l14 sig_type=std_logic lab=O}
C {lab_pin.sym} 280 -150 0 0 {name=l15 sig_type=std_logic lab=OB}
C {lab_pin.sym} 320 -150 0 0 {name=l16 sig_type=std_logic lab=VDD}
T {W=0.42 L=1: weak cross-coupled pair, so the low-swing inputs flip it} 40 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 600 -150 0 0 {name=MP3 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 -180 0 0 {name=l17 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 620 -120 0 0 {name=l18 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 580 -150 0 0 {name=l19 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 -150 0 0 {name=l20 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 600 100 0 0 {name=MN3 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 620 70 0 0 {name=l21 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 620 130 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 580 100 0 0 {name=l23 sig_type=std_logic lab=O}
C {lab_pin.sym} 620 100 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {small first buffer keeps the latch node light} 640 -220 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 900 -150 0 0 {name=MP4 L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 -180 0 0 {name=l25 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 920 -120 0 0 {name=l26 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 880 -150 0 0 {name=l27 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 920 -150 0 0 {name=l28 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 900 100 0 0 {name=MN4 L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 920 70 0 0 {name=l29 sig_type=std_logic lab=OUT}
C {lab_pin.sym} 920 130 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 880 100 0 0 {name=l31 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 920 100 0 0 {name=l32 sig_type=std_logic lab=VSS}
T {drives CLK_RING: comparator clocks, counter clock and about 25 fF of wire} 940 -220 0 0 0.2 0.2 {}
C {capa.sym} 150 300 0 0 {name=CW1 m=1 value=1f}
C {lab_pin.sym} 150 270 0 0 {name=l33 sig_type=std_logic lab=O}
C {lab_pin.sym} 150 330 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {capa.sym} 250 300 0 0 {name=CW2 m=1 value=1f}
C {lab_pin.sym} 250 270 0 0 {name=l35 sig_type=std_logic lab=OB}
C {lab_pin.sym} 250 330 0 0 {name=l36 sig_type=std_logic lab=VSS}
C {capa.sym} 750 300 0 0 {name=CW3 m=1 value=1f}
C {lab_pin.sym} 750 270 0 0 {name=l37 sig_type=std_logic lab=BUF}
C {lab_pin.sym} 750 330 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {CW1 to CW3: estimated wire load} 150 360 0 0 0.2 0.2 {}
