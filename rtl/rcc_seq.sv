// Conversion sequencer, watchdog and code latch in the clk domain.
`timescale 1ns/1ps

module rcc_seq (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        finish,
    input  logic [15:0] count,
    input  logic        sat,
    output logic        pre_n,
    output logic        rel,
    output logic        rel_n,
    output logic        ring_en,
    output logic        tc_rst_n,
    output logic        clr_n,
    output logic [15:0] code,
    output logic        ready,
    output logic        error
);

    typedef enum logic [2:0] {
        IDLE      = 3'd0,
        PRECHARGE = 3'd1,
        GAP       = 3'd2,
        RUN       = 3'd3,
        STOP      = 3'd4,
        READY     = 3'd5
    } state_t;

    state_t      state, state_next;
    logic [1:0]  phase;            // cycles spent in precharge or stop
    logic        timed_out;        // watchdog ended the run
    logic        reset_n;
    logic        finish_sync;
    logic        expired;
    logic        run_exit;
    logic        latch_code;
    logic        gclk_state;
    logic        gclk_code;

    // RESET SYNCHRONISER
    logic [1:0] reset_pipe;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)
            reset_pipe <= 2'b00;
        else
            reset_pipe <= {reset_pipe[0], 1'b1};

    assign reset_n = reset_pipe[1];

    // FINISH SYNCHRONISER
    logic finish_meta;

    always_ff @(posedge clk or negedge reset_n)
        if (!reset_n) begin
            finish_meta <= 1'b0;
            finish_sync <= 1'b0;
        end else begin
            finish_meta <= finish;
            finish_sync <= finish_meta;
        end

    // WATCHDOG
    // A ripple counter on the ungated clk, held clear outside run. It clocks
    // about two flip-flops a cycle instead of twelve. expired rises on the
    // 4096th clk rise of the run, settles well inside one clk period and
    // holds until ring_en falls.
    logic [11:0] watchdog;

    always_ff @(posedge clk or negedge ring_en)
        if (!ring_en)
            watchdog[0] <= 1'b0;
        else
            watchdog[0] <= ~watchdog[0];

    for (genvar i = 1; i < 12; i++) begin : g_watchdog
        always_ff @(negedge watchdog[i-1] or negedge ring_en)
            if (!ring_en)
                watchdog[i] <= 1'b0;
            else
                watchdog[i] <= ~watchdog[i];
    end

    always_ff @(negedge watchdog[11] or negedge ring_en)
        if (!ring_en)
            expired <= 1'b0;
        else
            expired <= 1'b1;

    // CLOCK GATES
    // The state clock runs only while a step is timed (precharge, gap, stop)
    // and on the edges that start or end a conversion, so it is stopped
    // through run, idle and ready. Only the finish synchroniser, the reset
    // synchroniser and the watchdog see every clk edge.
    assign run_exit   = (state == RUN) & (finish_sync | expired);
    assign latch_code = (state == STOP) & (phase == 2'd1);

    logic state_enable;

    always_comb
        case (state)
            IDLE, READY: state_enable = start;
            RUN:         state_enable = finish_sync | expired;
            default:     state_enable = 1'b1;
        endcase

    rcc_clkgate state_gate (.clk(clk), .enable(state_enable), .gclk(gclk_state));
    rcc_clkgate code_gate  (.clk(clk), .enable(latch_code),   .gclk(gclk_code));

    // NEXT STATE
    always_comb begin
        state_next = state;
        case (state)
            IDLE, READY: if (start)            state_next = PRECHARGE;
            PRECHARGE:   if (phase == 2'd3)    state_next = GAP;
            GAP:                               state_next = RUN;
            RUN:         if (run_exit)         state_next = STOP;
            STOP:        if (phase == 2'd1)    state_next = READY;
            default:                           state_next = IDLE;
        endcase
    end

    // STATE REGISTERS
    always_ff @(posedge gclk_state or negedge reset_n)
        if (!reset_n) begin
            state     <= IDLE;
            phase     <= 2'd0;
            timed_out <= 1'b0;
            ready     <= 1'b0;
            error     <= 1'b0;
        end else begin
            state <= state_next;
            phase <= (state_next == state) ? phase + 2'd1 : 2'd0;

            if (run_exit)
                timed_out <= ~finish_sync;

            if (latch_code) begin
                ready <= 1'b1;
                error <= timed_out | sat;
            end else if (state_next == PRECHARGE) begin
                ready <= 1'b0;
                error <= 1'b0;
            end
        end

    // CONTROL OUTPUTS
    // Registered from the next state so that every line to the core changes
    // only on a clk edge. clr_n and tc_rst_n are released in gap, one cycle
    // before ring_en rises. clr_n stays high in ready so that the code
    // register never races the counter clear.
    logic releasing;
    logic comparing;

    assign releasing = (state_next == PRECHARGE) | (state_next == GAP) | (state_next == RUN);
    assign comparing = (state_next == GAP) | (state_next == RUN) | (state_next == STOP);

    always_ff @(posedge gclk_state or negedge reset_n)
        if (!reset_n) begin
            pre_n    <= 1'b1;
            rel      <= 1'b0;
            rel_n    <= 1'b1;
            ring_en  <= 1'b0;
            tc_rst_n <= 1'b0;
            clr_n    <= 1'b0;
        end else begin
            pre_n    <= state_next != PRECHARGE;
            rel      <= releasing;
            rel_n    <= !releasing;
            ring_en  <= state_next == RUN;
            tc_rst_n <= comparing;
            clr_n    <= comparing | (state_next == READY);
        end

    // CODE REGISTER
    // count is frozen by now because the ring stopped two cycles ago.
    always_ff @(posedge gclk_code or negedge reset_n)
        if (!reset_n)
            code <= 16'h0000;
        else
            code <= (timed_out | sat) ? 16'hFFFF : count;

endmodule
