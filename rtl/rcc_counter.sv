// Sixteen-bit ripple counter of ring clock rises, saturating at 16'hFFFF.
`timescale 1ns/1ps

module rcc_counter (
    input  logic        clk_ring,
    input  logic        clr_n,
    output logic [15:0] count,
    output logic        sat
);

    logic stage0_clk;

    // SATURATION
    // The ripple settles through lower values only, so the AND of all bits
    // is high exactly at 16'hFFFF. Gating the first stage there stops the
    // count; the gate falls while clk_ring is high, which no stage sees.
    assign sat = &count;
    assign stage0_clk = clk_ring & ~sat;

    // FIRST STAGE
    always_ff @(posedge stage0_clk or negedge clr_n)
        if (!clr_n)
            count[0] <= 1'b0;
        else
            count[0] <= ~count[0];

    // RIPPLE STAGES
    // Each stage toggles on the fall of the one below, so only the first
    // stage runs at the ring rate (about two flip-flop clocks a ring cycle).
    for (genvar i = 1; i < 16; i++) begin : g_stage
        always_ff @(negedge count[i-1] or negedge clr_n)
            if (!clr_n)
                count[i] <= 1'b0;
            else
                count[i] <= ~count[i];
    end

endmodule
