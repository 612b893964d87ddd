* two inverters with hand-placed wiring capacitors, for tests/test_wiring.py
.subckt small VDD VSS A Y
X0 mid A VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X1 mid A VDD VDD sky130_fd_pr__pfet_01v8 ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X2 Y mid VSS VSS sky130_fd_pr__nfet_01v8_lvt ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
X3 Y mid VDD VDD sky130_fd_pr__pfet_01v8
+ ad=0.1218 pd=1.42 as=0.1218 ps=1.42 w=0.42 l=0.15
Cw0 mid VSS 2.5e-15
Cw1 mid VDD 1.5f
Cw2 mid Y 0.25fF
Cw3 Y VSS 4e-15
Cw4 A Y 1e-16
.ends
