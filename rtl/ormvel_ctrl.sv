// Clock divider, synchronisers and settling count of the Ormvel buffer.
module ormvel_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic FAST,
    input  logic BIAS_GOOD,
    output logic D,
    output logic FASTS,
    output logic READY
);

    // READY rises SETTLE_PERIODS rising CLK edges after the last of: RST_N released, FASTS changed,
    // BIAS_GOOD seen high through its synchroniser (the ctrl note has the measured lengths).
    localparam int unsigned SETTLE_PERIODS = 6;
    localparam int unsigned COUNT_BITS = $clog2(SETTLE_PERIODS + 1);
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(SETTLE_PERIODS);

    logic fast_sampled;
    logic bias_sampled;
    logic bias_settled;
    logic [COUNT_BITS-1:0] count;
    logic [COUNT_BITS-1:0] count_next;

    // DIVIDER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            D <= 1'b0;
        else
            D <= ~D;
    end

    // SYNCHRONISERS
    // FAST and BIAS_GOOD are asynchronous to CLK. Only the second stage of each is used.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fast_sampled <= 1'b0;
            FASTS        <= 1'b0;
            bias_sampled <= 1'b0;
            bias_settled <= 1'b0;
        end else begin
            fast_sampled <= FAST;
            FASTS        <= fast_sampled;
            bias_sampled <= BIAS_GOOD;
            bias_settled <= bias_sampled;
        end
    end

    // SETTLING COUNT
    // The two mode stages differ exactly when FASTS changes at the next edge, so the count restarts
    // at that edge without a flip-flop of its own. READY is a flip-flop rather than a decode of the
    // count, because a decode can pulse while the count bits clear at different times.
    always_comb begin
        if (fast_sampled != FASTS || !bias_settled)
            count_next = '0;
        else if (count != LAST)
            count_next = count + 1'b1;
        else
            count_next = count;
    end

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            count <= '0;
            READY <= 1'b0;
        end else begin
            count <= count_next;
            READY <= count_next == LAST;
        end
    end

endmodule
