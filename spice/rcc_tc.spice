.include ../build/xschem/rcc_delay.spice

.subckt rcc_tc VDD VSS CLK_RING REF RST_N PH FINISH FINISH_N

* PHASE TOGGLE
xdff1 VDD VSS PH CLK_RING RST_N q1 q1_n rcc_dff
xinv VDD VSS q1 PH rcc_inv

* SHADOW AND MAIN
* main takes the shadow through a delay longer than the XOR's, so a shadow toggle that main catches on
* a ring edge has always reached the finish flip-flop by then, and no expiry is lost between the two.
xdff3 VDD VSS shadow_n REF RST_N shadow shadow_n rcc_dff
xdelay VDD VSS shadow shadow_late rcc_delay
xdff2 VDD VSS shadow_late CLK_RING RST_N main main_n rcc_dff

* EXPIRY DETECT
xxor VDD VSS main shadow mismatch rcc_xor2
xdff4 VDD VSS mismatch CLK_RING RST_N FINISH FINISH_N rcc_dff

.ends rcc_tc
