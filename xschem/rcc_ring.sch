v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -400 0 0 {name=p1 lab=VRING}
C {iopin.sym} -400 -370 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -340 0 0 {name=p3 lab=RING_EN}
C {ipin.sym} -400 -310 0 0 {name=p4 lab=FINISH_N}
C {opin.sym} -400 -280 0 0 {name=p5 lab=TAPA}
C {opin.sym} -400 -250 0 0 {name=p6 lab=TAPB}
T {Rail VRING is the sense electrode itself; pfet wells sit on VRING} -400 -220 0 0 0.2 0.2 {}
T {NAND3: loop input N6, RING_EN and FINISH_N at VDD} 0 -420 0 0 0.2 0.2 {}
T {Each pull-down is a switching nfet over a series nfet gated by VRING. The series device adds no switched gate charge, so the switching nfet stays short. At VDD the output shares its charge with the series node as the switching nfet turns on, so the series length trims the speed only weakly. The sizes were set on the schematic with the drawn wiring (2.1 to 2.4 fF on each stage node, 5 fF on each tap).} 500 -420 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -300 0 0 {name=MP0A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -330 0 0 {name=l1 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 20 -270 0 0 {name=l2 sig_type=std_logic lab=N0}
C {lab_pin.sym} -20 -300 0 0 {name=l3 sig_type=std_logic lab=N6}
C {lab_pin.sym} 20 -300 0 0 {name=l4 sig_type=std_logic lab=VRING}
T {W=0.42 as the inverters, so the stage delay matches} 40 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -300 0 0 {name=MP0B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 -330 0 0 {name=l5 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 170 -270 0 0 {name=l6 sig_type=std_logic lab=N0}
C {lab_pin.sym} 130 -300 0 0 {name=l7 sig_type=std_logic lab=RING_EN}
C {lab_pin.sym} 170 -300 0 0 {name=l8 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/pfet_01v8.sym} 300 -300 0 0 {name=MP0C L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -330 0 0 {name=l9 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 320 -270 0 0 {name=l10 sig_type=std_logic lab=N0}
C {lab_pin.sym} 280 -300 0 0 {name=l11 sig_type=std_logic lab=FINISH_N}
C {lab_pin.sym} 320 -300 0 0 {name=l12 sig_type=std_logic lab=VRING}
T {minimum pull-ups: hold N0 at VRING while stopped} 150 -230 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 -100 0 0 {name=MN0A L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -130 0 0 {name=l13 sig_type=std_logic lab=N0}
C {lab_pin.sym} 20 -70 0 0 {name=l14 sig_type=std_logic lab=NR0}
C {lab_pin.sym} -20 -100 0 0 {name=l15 sig_type=std_logic lab=N6}
C {lab_pin.sym} 20 -100 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {L=0.5 as the inverters} 40 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 50 0 0 {name=MN0R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 20 0 0 {name=l17 sig_type=std_logic lab=NR0}
C {lab_pin.sym} 20 80 0 0 {name=l18 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -20 50 0 0 {name=l19 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 20 50 0 0 {name=l20 sig_type=std_logic lab=VSS}
T {series L=2.8 at VRING as the inverters} 40 90 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MN0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 170 0 0 {name=l21 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 20 230 0 0 {name=l22 sig_type=std_logic lab=NS2}
C {lab_pin.sym} -20 200 0 0 {name=l23 sig_type=std_logic lab=RING_EN}
C {lab_pin.sym} 20 200 0 0 {name=l24 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 350 0 0 {name=MN0C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 320 0 0 {name=l25 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 20 380 0 0 {name=l26 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 350 0 0 {name=l27 sig_type=std_logic lab=FINISH_N}
C {lab_pin.sym} 20 350 0 0 {name=l28 sig_type=std_logic lab=VSS}
T {W=1 L=0.15: gated at full VDD, short so the stack adds little to the loop stage} 40 390 0 0 0.2 0.2 {}
C {lab_pin.sym} 300 120 0 0 {name=l29 sig_type=std_logic lab=N0}
C {lab_pin.sym} 300 180 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 500 -300 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -330 0 0 {name=l31 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 520 -270 0 0 {name=l32 sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 -300 0 0 {name=l33 sig_type=std_logic lab=N0}
C {lab_pin.sym} 520 -300 0 0 {name=l34 sig_type=std_logic lab=VRING}
T {W=0.42 L=0.15: minimum, for the least switched charge; the pull-up limits the low-rail period at ss, 0 C, and long pfet_01v8 has |Vth| near 1 V} 540 -260 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 -100 0 0 {name=MN1 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -130 0 0 {name=l35 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 -70 0 0 {name=l36 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 480 -100 0 0 {name=l37 sig_type=std_logic lab=N0}
C {lab_pin.sym} 520 -100 0 0 {name=l38 sig_type=std_logic lab=VSS}
T {L=0.5: with the charge it shares into the series node it sets the fall at VDD; its gate is 1.8 fF of switched charge against 3.5 fF at L=1} 540 -60 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 50 0 0 {name=MN1R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 20 0 0 {name=l39 sig_type=std_logic lab=NR1}
C {lab_pin.sym} 520 80 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 50 0 0 {name=l41 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 520 50 0 0 {name=l42 sig_type=std_logic lab=VSS}
T {L=2.8 at VRING: holds the ring under 370 MHz at ff, 1.98 V, 0 C (373 MHz with L=2.6); its gate charge stays on VRING} 540 90 0 0 0.2 0.2 {}
C {lab_pin.sym} 600 120 0 0 {name=l43 sig_type=std_logic lab=N1}
C {lab_pin.sym} 600 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -300 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -330 0 0 {name=l45 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 770 -270 0 0 {name=l46 sig_type=std_logic lab=N2}
C {lab_pin.sym} 730 -300 0 0 {name=l47 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 -300 0 0 {name=l48 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 -100 0 0 {name=MN2 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -130 0 0 {name=l49 sig_type=std_logic lab=N2}
C {lab_pin.sym} 770 -70 0 0 {name=l50 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 730 -100 0 0 {name=l51 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 -100 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 50 0 0 {name=MN2R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 20 0 0 {name=l53 sig_type=std_logic lab=NR2}
C {lab_pin.sym} 770 80 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 50 0 0 {name=l55 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 770 50 0 0 {name=l56 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 850 120 0 0 {name=l57 sig_type=std_logic lab=N2}
C {lab_pin.sym} 850 180 0 0 {name=l58 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -300 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -330 0 0 {name=l59 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1020 -270 0 0 {name=l60 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 980 -300 0 0 {name=l61 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 -300 0 0 {name=l62 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -100 0 0 {name=MN3 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -130 0 0 {name=l63 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1020 -70 0 0 {name=l64 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 980 -100 0 0 {name=l65 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 -100 0 0 {name=l66 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 50 0 0 {name=MN3R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 20 0 0 {name=l67 sig_type=std_logic lab=NR3}
C {lab_pin.sym} 1020 80 0 0 {name=l68 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 50 0 0 {name=l69 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1020 50 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1100 120 0 0 {name=l71 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1100 180 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -300 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -330 0 0 {name=l73 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1270 -270 0 0 {name=l74 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1230 -300 0 0 {name=l75 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1270 -300 0 0 {name=l76 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 -100 0 0 {name=MN4 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -130 0 0 {name=l77 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1270 -70 0 0 {name=l78 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 1230 -100 0 0 {name=l79 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1270 -100 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 50 0 0 {name=MN4R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 20 0 0 {name=l81 sig_type=std_logic lab=NR4}
C {lab_pin.sym} 1270 80 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 50 0 0 {name=l83 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1270 50 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1350 120 0 0 {name=l85 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1350 180 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -300 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -330 0 0 {name=l87 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1520 -270 0 0 {name=l88 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1480 -300 0 0 {name=l89 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1520 -300 0 0 {name=l90 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 -100 0 0 {name=MN5 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -130 0 0 {name=l91 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1520 -70 0 0 {name=l92 sig_type=std_logic lab=NR5}
C {lab_pin.sym} 1480 -100 0 0 {name=l93 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1520 -100 0 0 {name=l94 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 50 0 0 {name=MN5R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 20 0 0 {name=l95 sig_type=std_logic lab=NR5}
C {lab_pin.sym} 1520 80 0 0 {name=l96 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 50 0 0 {name=l97 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1520 50 0 0 {name=l98 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1600 120 0 0 {name=l99 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1600 180 0 0 {name=l100 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -300 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -330 0 0 {name=l101 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1770 -270 0 0 {name=l102 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1730 -300 0 0 {name=l103 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1770 -300 0 0 {name=l104 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 -100 0 0 {name=MN6 L=0.5 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -130 0 0 {name=l105 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1770 -70 0 0 {name=l106 sig_type=std_logic lab=NR6}
C {lab_pin.sym} 1730 -100 0 0 {name=l107 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1770 -100 0 0 {name=l108 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 50 0 0 {name=MN6R L=2.8 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 20 0 0 {name=l109 sig_type=std_logic lab=NR6}
C {lab_pin.sym} 1770 80 0 0 {name=l110 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 50 0 0 {name=l111 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1770 50 0 0 {name=l112 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1850 120 0 0 {name=l113 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1850 180 0 0 {name=l114 sig_type=std_logic lab=VSS}
