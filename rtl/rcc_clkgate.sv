// Latch-based clock gate, the kit's dlclkp cell in synthesis.
`timescale 1ns/1ps

module rcc_clkgate (
    input  logic clk,
    input  logic enable,
    output logic gclk
);

`ifdef SYNTHESIS
    sky130_fd_sc_hd__dlclkp_1 icg (.CLK(clk), .GATE(enable), .GCLK(gclk));
`else
    logic enable_latched;

    // Transparent while clk is low so that gclk never glitches
    always_latch
        if (!clk)
            enable_latched = enable;

    assign gclk = clk & enable_latched;
`endif

endmodule
