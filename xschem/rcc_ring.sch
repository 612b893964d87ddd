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
T {NAND3: loop input n6, RING_EN and FINISH_N at VDD} 0 -330 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 0 -200 0 0 {name=MP0A L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -230 0 0 {name=l1 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 20 -170 0 0 {name=l2 sig_type=std_logic lab=N0}
C {lab_pin.sym} -20 -200 0 0 {name=l3 sig_type=std_logic lab=N6}
C {lab_pin.sym} 20 -200 0 0 {name=l4 sig_type=std_logic lab=VRING}
T {L=0.15: pfet_01v8 at L 0.35 or more has |Vth| 0.9 to 1 V at ss, 0 C and stops the ring near 1 V} 40 -250 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 150 -200 0 0 {name=MP0B L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 170 -230 0 0 {name=l5 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 170 -170 0 0 {name=l6 sig_type=std_logic lab=N0}
C {lab_pin.sym} 130 -200 0 0 {name=l7 sig_type=std_logic lab=RING_EN}
C {lab_pin.sym} 170 -200 0 0 {name=l8 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/pfet_01v8.sym} 300 -200 0 0 {name=MP0C L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 320 -230 0 0 {name=l9 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 320 -170 0 0 {name=l10 sig_type=std_logic lab=N0}
C {lab_pin.sym} 280 -200 0 0 {name=l11 sig_type=std_logic lab=FINISH_N}
C {lab_pin.sym} 320 -200 0 0 {name=l12 sig_type=std_logic lab=VRING}
T {minimum pull-ups: hold N0 at VRING while stopped} 190 -160 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MN0A L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 -30 0 0 {name=l13 sig_type=std_logic lab=N0}
C {lab_pin.sym} 20 30 0 0 {name=l14 sig_type=std_logic lab=NS1}
C {lab_pin.sym} -20 0 0 0 {name=l15 sig_type=std_logic lab=N6}
C {lab_pin.sym} 20 0 0 0 {name=l16 sig_type=std_logic lab=VSS}
T {W=0.42 L=2 as the inverters, so the stage delay matches} 40 20 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 150 0 0 {name=MN0B L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 120 0 0 {name=l17 sig_type=std_logic lab=NS1}
C {lab_pin.sym} 20 180 0 0 {name=l18 sig_type=std_logic lab=NS2}
C {lab_pin.sym} -20 150 0 0 {name=l19 sig_type=std_logic lab=RING_EN}
C {lab_pin.sym} 20 150 0 0 {name=l20 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 300 0 0 {name=MN0C L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 20 270 0 0 {name=l21 sig_type=std_logic lab=NS2}
C {lab_pin.sym} 20 330 0 0 {name=l22 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 300 0 0 {name=l23 sig_type=std_logic lab=FINISH_N}
C {lab_pin.sym} 20 300 0 0 {name=l24 sig_type=std_logic lab=VSS}
T {W=1 L=0.15: gated at full VDD, short so the stack adds little to the loop stage} 40 320 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 500 -200 0 0 {name=MP1 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -230 0 0 {name=l25 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 520 -170 0 0 {name=l26 sig_type=std_logic lab=N1}
C {lab_pin.sym} 480 -200 0 0 {name=l27 sig_type=std_logic lab=N0}
C {lab_pin.sym} 520 -200 0 0 {name=l28 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 500 0 0 0 {name=MN1 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 520 -30 0 0 {name=l29 sig_type=std_logic lab=N1}
C {lab_pin.sym} 520 30 0 0 {name=l30 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 480 0 0 0 {name=l31 sig_type=std_logic lab=N0}
C {lab_pin.sym} 520 0 0 0 {name=l32 sig_type=std_logic lab=VSS}
C {capa.sym} 600 150 0 0 {name=CW1 m=1 value=1.5f}
C {lab_pin.sym} 600 120 0 0 {name=l33 sig_type=std_logic lab=N1}
C {lab_pin.sym} 600 180 0 0 {name=l34 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 750 -200 0 0 {name=MP2 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -230 0 0 {name=l35 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 770 -170 0 0 {name=l36 sig_type=std_logic lab=N2}
C {lab_pin.sym} 730 -200 0 0 {name=l37 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 -200 0 0 {name=l38 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 750 0 0 0 {name=MN2 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 770 -30 0 0 {name=l39 sig_type=std_logic lab=N2}
C {lab_pin.sym} 770 30 0 0 {name=l40 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 730 0 0 0 {name=l41 sig_type=std_logic lab=N1}
C {lab_pin.sym} 770 0 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {capa.sym} 850 150 0 0 {name=CW2 m=1 value=1.5f}
C {lab_pin.sym} 850 120 0 0 {name=l43 sig_type=std_logic lab=N2}
C {lab_pin.sym} 850 180 0 0 {name=l44 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -200 0 0 {name=MP3 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -230 0 0 {name=l45 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1020 -170 0 0 {name=l46 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 980 -200 0 0 {name=l47 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 -200 0 0 {name=l48 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 0 0 0 {name=MN3 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -30 0 0 {name=l49 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1020 30 0 0 {name=l50 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 980 0 0 0 {name=l51 sig_type=std_logic lab=N2}
C {lab_pin.sym} 1020 0 0 0 {name=l52 sig_type=std_logic lab=VSS}
C {capa.sym} 1100 150 0 0 {name=CW3 m=1 value=1.5f}
C {lab_pin.sym} 1100 120 0 0 {name=l53 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1100 180 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1250 -200 0 0 {name=MP4 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -230 0 0 {name=l55 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1270 -170 0 0 {name=l56 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1230 -200 0 0 {name=l57 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1270 -200 0 0 {name=l58 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1250 0 0 0 {name=MN4 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1270 -30 0 0 {name=l59 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1270 30 0 0 {name=l60 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1230 0 0 0 {name=l61 sig_type=std_logic lab=TAPA}
C {lab_pin.sym} 1270 0 0 0 {name=l62 sig_type=std_logic lab=VSS}
C {capa.sym} 1350 150 0 0 {name=CW4 m=1 value=1.5f}
C {lab_pin.sym} 1350 120 0 0 {name=l63 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1350 180 0 0 {name=l64 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1500 -200 0 0 {name=MP5 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -230 0 0 {name=l65 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1520 -170 0 0 {name=l66 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1480 -200 0 0 {name=l67 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1520 -200 0 0 {name=l68 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1500 0 0 0 {name=MN5 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1520 -30 0 0 {name=l69 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1520 30 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1480 0 0 0 {name=l71 sig_type=std_logic lab=TAPB}
C {lab_pin.sym} 1520 0 0 0 {name=l72 sig_type=std_logic lab=VSS}
C {capa.sym} 1600 150 0 0 {name=CW5 m=1 value=1.5f}
C {lab_pin.sym} 1600 120 0 0 {name=l73 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1600 180 0 0 {name=l74 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/pfet_01v8.sym} 1750 -200 0 0 {name=MP6 L=0.15 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -230 0 0 {name=l75 sig_type=std_logic lab=VRING}
C {lab_pin.sym} 1770 -170 0 0 {name=l76 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1730 -200 0 0 {name=l77 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1770 -200 0 0 {name=l78 sig_type=std_logic lab=VRING}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1750 0 0 0 {name=MN6 L=2 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1770 -30 0 0 {name=l79 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1770 30 0 0 {name=l80 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1730 0 0 0 {name=l81 sig_type=std_logic lab=N5}
C {lab_pin.sym} 1770 0 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {capa.sym} 1850 150 0 0 {name=CW6 m=1 value=1.5f}
C {lab_pin.sym} 1850 120 0 0 {name=l83 sig_type=std_logic lab=N6}
C {lab_pin.sym} 1850 180 0 0 {name=l84 sig_type=std_logic lab=VSS}
C {capa.sym} 400 150 0 0 {name=CW0 m=1 value=1.5f}
C {lab_pin.sym} 400 120 0 0 {name=l85 sig_type=std_logic lab=N0}
C {lab_pin.sym} 400 180 0 0 {name=l86 sig_type=std_logic lab=VSS}
T {nfet L=2: sets 300 MHz at ff, 1.98 V, 0 C and most of C_p (about 60 fF a cycle at 1 V)} 500 60 0 0 0.2 0.2 {}
T {CW0 to CW6: estimated wire load, 1.5 fF a stage, equal lengths in layout} 500 230 0 0 0.2 0.2 {}
