.subckt rcc_tc VDD VSS CLK_RING REF RST_N PH FINISH FINISH_N

* PHASE TOGGLE
xdff1 VDD VSS PH CLK_RING RST_N q1 q1_n rcc_dff
xinv VDD VSS q1 PH rcc_inv

* SHADOW AND MAIN
xdff3 VDD VSS shadow_n REF RST_N shadow shadow_n rcc_dff
xdff2 VDD VSS shadow CLK_RING RST_N main main_n rcc_dff

* EXPIRY DETECT
xxor VDD VSS main shadow mismatch rcc_xor2
xdff4 VDD VSS mismatch CLK_RING RST_N FINISH FINISH_N rcc_dff

* ESTIMATED WIRE LOADS
cw_clk_ring CLK_RING VSS 3f
cw_ref REF VSS 1f
cw_rst_n RST_N VSS 3f
cw_ph PH VSS 2f
cw_q1 q1 VSS 1f
cw_shadow shadow VSS 1.5f
cw_shadow_n shadow_n VSS 1f
cw_main main VSS 1f
cw_mismatch mismatch VSS 1f
cw_finish FINISH VSS 2f
cw_finish_n FINISH_N VSS 2f
.ends rcc_tc
