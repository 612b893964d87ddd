v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {iopin.sym} -400 -600 0 0 {name=p1 lab=VDD}
C {iopin.sym} -400 -560 0 0 {name=p2 lab=VSS}
C {ipin.sym} -400 -520 0 0 {name=p3 lab=PH}
C {ipin.sym} -400 -480 0 0 {name=p4 lab=TRIM0}
C {ipin.sym} -400 -440 0 0 {name=p5 lab=TRIM1}
C {ipin.sym} -400 -400 0 0 {name=p6 lab=TRIM2}
C {opin.sym} -400 -360 0 0 {name=p7 lab=REF}
T {CHARGE PATH} -400 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/pfet_01v8.sym} -200 -560 0 0 {name=MSW L=0.15 W=1 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -590 0 0 {name=l1 sig_type=std_logic lab=VDD}
C {lab_pin.sym} -220 -560 0 0 {name=l2 sig_type=std_logic lab=PH}
C {lab_pin.sym} -180 -530 0 0 {name=l3 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -180 -560 0 0 {name=l4 sig_type=std_logic lab=VDD}
T {switch at the VDD end: a source on CR would start below |Vtp| and starve the ramp} -150 -570 0 0 0.2 0.2 {}
C {sky130_fd_pr/res_high_po.sym} -180 -420 0 0 {name=R1 W=0.35 L=1110 model=res_high_po spiceprefix=X mult=1}
C {lab_pin.sym} -180 -450 0 0 {name=l5 sig_type=std_logic lab=TOP}
C {lab_pin.sym} -180 -390 0 0 {name=l6 sig_type=std_logic lab=CR}
C {lab_pin.sym} -200 -420 0 0 {name=l7 sig_type=std_logic lab=VSS}
T {L=1110 sets t_R near 54 ns at tt with trim 100, so the stop voltage at slow_low_rc leaves a code of 100} -130 -430 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -200 -260 0 0 {name=MRST L=0.15 W=1 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -180 -290 0 0 {name=l8 sig_type=std_logic lab=CR}
C {lab_pin.sym} -220 -260 0 0 {name=l9 sig_type=std_logic lab=PH}
C {lab_pin.sym} -180 -230 0 0 {name=l10 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -180 -260 0 0 {name=l11 sig_type=std_logic lab=VSS}
T {W=1: clears CR in well under one ring period} -150 -270 0 0 0.2 0.2 {}
C {capa.sym} 200 -420 0 0 {name=CWCR m=1 value=2f}
C {lab_pin.sym} 200 -450 0 0 {name=l12 sig_type=std_logic lab=CR}
C {lab_pin.sym} 200 -390 0 0 {name=l13 sig_type=std_logic lab=VSS}
T {estimated wire load} 230 -430 0 0 0.2 0.2 {}
T {TRIM CAPACITOR} -400 -120 0 0 0.4 0.4 {}
T {equal units for a common-centroid array: base 4, trim 1, 2 and 4 with bottom-plate switches} -400 -90 0 0 0.2 0.2 {}
C {sky130_fd_pr/cap_mim_m3_1.sym} -380 20 0 0 {name=CB0 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -380 -10 0 0 {name=l14 sig_type=std_logic lab=CR}
C {lab_pin.sym} -380 50 0 0 {name=l15 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -290 20 0 0 {name=CB1 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -290 -10 0 0 {name=l16 sig_type=std_logic lab=CR}
C {lab_pin.sym} -290 50 0 0 {name=l17 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -200 20 0 0 {name=CB2 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -200 -10 0 0 {name=l18 sig_type=std_logic lab=CR}
C {lab_pin.sym} -200 50 0 0 {name=l19 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -110 20 0 0 {name=CB3 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -110 -10 0 0 {name=l20 sig_type=std_logic lab=CR}
C {lab_pin.sym} -110 50 0 0 {name=l21 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/cap_mim_m3_1.sym} -20 20 0 0 {name=CT00 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} -20 -10 0 0 {name=l22 sig_type=std_logic lab=CR}
C {lab_pin.sym} -20 50 0 0 {name=l23 sig_type=std_logic lab=BOT0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 70 20 0 0 {name=CT10 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 70 -10 0 0 {name=l24 sig_type=std_logic lab=CR}
C {lab_pin.sym} 70 50 0 0 {name=l25 sig_type=std_logic lab=BOT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 160 20 0 0 {name=CT11 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 160 -10 0 0 {name=l26 sig_type=std_logic lab=CR}
C {lab_pin.sym} 160 50 0 0 {name=l27 sig_type=std_logic lab=BOT1}
C {sky130_fd_pr/cap_mim_m3_1.sym} 250 20 0 0 {name=CT20 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 250 -10 0 0 {name=l28 sig_type=std_logic lab=CR}
C {lab_pin.sym} 250 50 0 0 {name=l29 sig_type=std_logic lab=BOT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 340 20 0 0 {name=CT21 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 340 -10 0 0 {name=l30 sig_type=std_logic lab=CR}
C {lab_pin.sym} 340 50 0 0 {name=l31 sig_type=std_logic lab=BOT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 430 20 0 0 {name=CT22 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 430 -10 0 0 {name=l32 sig_type=std_logic lab=CR}
C {lab_pin.sym} 430 50 0 0 {name=l33 sig_type=std_logic lab=BOT2}
C {sky130_fd_pr/cap_mim_m3_1.sym} 520 20 0 0 {name=CT23 model=cap_mim_m3_1 W=1.0 L=1.0 MF=1 spiceprefix=X}
C {lab_pin.sym} 520 -10 0 0 {name=l34 sig_type=std_logic lab=CR}
C {lab_pin.sym} 520 50 0 0 {name=l35 sig_type=std_logic lab=BOT2}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -340 160 0 0 {name=MT0 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -320 130 0 0 {name=l36 sig_type=std_logic lab=BOT0}
C {lab_pin.sym} -360 160 0 0 {name=l37 sig_type=std_logic lab=TRIM0}
C {lab_pin.sym} -320 190 0 0 {name=l38 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -320 160 0 0 {name=l39 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} -40 160 0 0 {name=MT1 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} -20 130 0 0 {name=l40 sig_type=std_logic lab=BOT1}
C {lab_pin.sym} -60 160 0 0 {name=l41 sig_type=std_logic lab=TRIM1}
C {lab_pin.sym} -20 190 0 0 {name=l42 sig_type=std_logic lab=VSS}
C {lab_pin.sym} -20 160 0 0 {name=l43 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 260 160 0 0 {name=MT2 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 280 130 0 0 {name=l44 sig_type=std_logic lab=BOT2}
C {lab_pin.sym} 240 160 0 0 {name=l45 sig_type=std_logic lab=TRIM2}
C {lab_pin.sym} 280 190 0 0 {name=l46 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 280 160 0 0 {name=l47 sig_type=std_logic lab=VSS}
T {minimum switch: Ron x 4 units is below 0.1 ns} 310 150 0 0 0.2 0.2 {}
T {SCHMITT TRIGGER} 600 -700 0 0 0.4 0.4 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -420 0 0 {name=MN2 L=1 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -450 0 0 {name=l48 sig_type=std_logic lab=SO}
C {lab_pin.sym} 680 -420 0 0 {name=l49 sig_type=std_logic lab=CR}
C {lab_pin.sym} 720 -390 0 0 {name=l50 sig_type=std_logic lab=X}
C {lab_pin.sym} 720 -420 0 0 {name=l51 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 -300 0 0 {name=MN1 L=6 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -330 0 0 {name=l52 sig_type=std_logic lab=X}
C {lab_pin.sym} 680 -300 0 0 {name=l53 sig_type=std_logic lab=CR}
C {lab_pin.sym} 720 -270 0 0 {name=l54 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 -300 0 0 {name=l55 sig_type=std_logic lab=VSS}
T {L=6: long input for matching, and its low current bounds the crowbar on the slow ramp} 750 -310 0 0 0.2 0.2 {}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 -360 0 0 {name=MN3 L=6 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -390 0 0 {name=l56 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 980 -360 0 0 {name=l57 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1020 -330 0 0 {name=l58 sig_type=std_logic lab=X}
C {lab_pin.sym} 1020 -360 0 0 {name=l59 sig_type=std_logic lab=VSS}
T {L=6: weak feedback, upper threshold near 0.6 VDD} 1050 -370 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -600 0 0 {name=MP1 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -630 0 0 {name=l60 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -600 0 0 {name=l61 sig_type=std_logic lab=CR}
C {lab_pin.sym} 720 -570 0 0 {name=l62 sig_type=std_logic lab=Y}
C {lab_pin.sym} 720 -600 0 0 {name=l63 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 -500 0 0 {name=MP2 L=0.5 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -530 0 0 {name=l64 sig_type=std_logic lab=Y}
C {lab_pin.sym} 680 -500 0 0 {name=l65 sig_type=std_logic lab=CR}
C {lab_pin.sym} 720 -470 0 0 {name=l66 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 -500 0 0 {name=l67 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 1000 -560 0 0 {name=MP3 L=1 W=0.42 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 -590 0 0 {name=l68 sig_type=std_logic lab=Y}
C {lab_pin.sym} 980 -560 0 0 {name=l69 sig_type=std_logic lab=SO}
C {lab_pin.sym} 1020 -530 0 0 {name=l70 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 -560 0 0 {name=l71 sig_type=std_logic lab=VDD}
T {OUTPUT NOR} 600 -180 0 0 0.4 0.4 {}
T {REF = NOR(SO, PH), so REF falls on PH alone and cannot rise during the hold} 600 -150 0 0 0.2 0.2 {}
C {sky130_fd_pr/pfet_01v8.sym} 700 -80 0 0 {name=MP4 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -110 0 0 {name=l72 sig_type=std_logic lab=VDD}
C {lab_pin.sym} 680 -80 0 0 {name=l73 sig_type=std_logic lab=PH}
C {lab_pin.sym} 720 -50 0 0 {name=l74 sig_type=std_logic lab=NP}
C {lab_pin.sym} 720 -80 0 0 {name=l75 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/pfet_01v8.sym} 700 20 0 0 {name=MP5 L=0.15 W=0.84 nf=1 mult=1 model=pfet_01v8 spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 -10 0 0 {name=l76 sig_type=std_logic lab=NP}
C {lab_pin.sym} 680 20 0 0 {name=l77 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 50 0 0 {name=l78 sig_type=std_logic lab=REF}
C {lab_pin.sym} 720 20 0 0 {name=l79 sig_type=std_logic lab=VDD}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 700 140 0 0 {name=MN4 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 720 110 0 0 {name=l80 sig_type=std_logic lab=REF}
C {lab_pin.sym} 680 140 0 0 {name=l81 sig_type=std_logic lab=SO}
C {lab_pin.sym} 720 170 0 0 {name=l82 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 720 140 0 0 {name=l83 sig_type=std_logic lab=VSS}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1000 140 0 0 {name=MN5 L=0.15 W=0.42 nf=1 mult=1 model=nfet_01v8_lvt spiceprefix=X
ad="'int((nf+1)/2) * W/nf * 0.29'" pd="'2*int((nf+1)/2) * (W/nf + 0.29)'"
as="'int((nf+2)/2) * W/nf * 0.29'" ps="'2*int((nf+2)/2) * (W/nf + 0.29)'"
nrd="'0.29 / W'" nrs="'0.29 / W'" sa=0 sb=0 sd=0}
C {lab_pin.sym} 1020 110 0 0 {name=l84 sig_type=std_logic lab=REF}
C {lab_pin.sym} 980 140 0 0 {name=l85 sig_type=std_logic lab=PH}
C {lab_pin.sym} 1020 170 0 0 {name=l86 sig_type=std_logic lab=VSS}
C {lab_pin.sym} 1020 140 0 0 {name=l87 sig_type=std_logic lab=VSS}
C {capa.sym} 1300 20 0 0 {name=CWREF m=1 value=3f}
C {lab_pin.sym} 1300 -10 0 0 {name=l88 sig_type=std_logic lab=REF}
C {lab_pin.sym} 1300 50 0 0 {name=l89 sig_type=std_logic lab=VSS}
T {estimated wire load} 1330 10 0 0 0.2 0.2 {}
