// Clock divider, synchronisers, mode decode and settling count of the Ormvel buffer.
module ormvel_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic FAST,
    input  logic SLOW,
    input  logic BIAS_GOOD,
    output logic D,
    output logic FASTS,
    output logic MICRO,
    output logic READY
);

    // READY rises SETTLE_PERIODS rising CLK edges after the last of: RST_N released, the mode
    // (FASTS, MICRO) changed, BIAS_GOOD seen high through its synchroniser (the ctrl note has the
    // measured lengths).
    localparam int unsigned SETTLE_PERIODS = 7;
    localparam int unsigned COUNT_BITS = $clog2(SETTLE_PERIODS + 1);
    localparam logic [COUNT_BITS-1:0] LAST = COUNT_BITS'(SETTLE_PERIODS);

    logic fast_sampled;
    logic slow_sampled;
    logic micro_next;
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

    // SYNCHRONISERS AND MODE
    // FAST, SLOW and BIAS_GOOD are asynchronous to CLK. The mode is decoded once, from the first
    // stages of FAST and SLOW, into the second stages FASTS and MICRO: both change at the same
    // edge, FAST takes precedence, so they are never high together, and MICRO comes straight from a
    // flip-flop. A change of both pins that their first stages take at different edges rests for
    // one period in the mode of the pin taken first, a valid neighbour of both ends.
    assign micro_next = slow_sampled & ~fast_sampled;

    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fast_sampled <= 1'b0;
            slow_sampled <= 1'b0;
            FASTS        <= 1'b0;
            MICRO        <= 1'b0;
            bias_sampled <= 1'b0;
            bias_settled <= 1'b0;
        end else begin
            fast_sampled <= FAST;
            slow_sampled <= SLOW;
            FASTS        <= fast_sampled;
            MICRO        <= micro_next;
            bias_sampled <= BIAS_GOOD;
            bias_settled <= bias_sampled;
        end
    end

    // SETTLING COUNT
    // The decode of the first stages differs from (FASTS, MICRO) exactly when the mode changes at
    // the next edge, so the count restarts at that edge without a flip-flop of its own. A SLOW
    // change in fast mode leaves the decode alone. READY is a flip-flop rather than a decode of the
    // count, because a decode can pulse while the count bits clear at different times.
    always_comb begin
        if (fast_sampled != FASTS || micro_next != MICRO || !bias_settled)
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
