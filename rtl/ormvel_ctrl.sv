// Clock divider, mode synchroniser and settling count of the Ormvel buffer.
module ormvel_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic FAST,
    output logic D,
    output logic FASTS,
    output logic READY
);

    // READY rises SETTLE_PERIODS rising CLK edges after RST_N is released or after FASTS changes.
    // Each flip-flop is 32 transistors in every whole-buffer simulation, so the count has as few
    // bits as its length allows (see the ctrl note).
    localparam int unsigned COUNT_BITS = 3;
    localparam int unsigned SETTLE_PERIODS = 2 ** COUNT_BITS - 1;

    function automatic logic [COUNT_BITS-1:0] to_gray(input logic [COUNT_BITS-1:0] value);
        return value ^ (value >> 1);
    endfunction

    function automatic logic [COUNT_BITS-1:0] from_gray(input logic [COUNT_BITS-1:0] value);
        logic [COUNT_BITS-1:0] binary;
        binary[COUNT_BITS-1] = value[COUNT_BITS-1];
        for (int bit_index = COUNT_BITS - 2; bit_index >= 0; bit_index--)
            binary[bit_index] = binary[bit_index+1] ^ value[bit_index];
        return binary;
    endfunction

    localparam logic [COUNT_BITS-1:0] LAST = to_gray(COUNT_BITS'(SETTLE_PERIODS));

    logic fast_sampled;
    logic [COUNT_BITS-1:0] count;

    // DIVIDER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            D <= 1'b0;
        else
            D <= ~D;
    end

    // MODE SYNCHRONISER
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            fast_sampled <= 1'b0;
            FASTS        <= 1'b0;
        end else begin
            fast_sampled <= FAST;
            FASTS        <= fast_sampled;
        end
    end

    // SETTLING COUNT
    // The two synchroniser stages differ exactly when FASTS changes at the next edge, so no flip-flop
    // of its own is needed to see the change. The count is Gray-coded: one bit changes at each edge,
    // so READY, decoded from the count, cannot glitch on the way.
    always_ff @(posedge CLK or negedge RST_N) begin
        if (!RST_N)
            count <= '0;
        else if (fast_sampled != FASTS)
            count <= '0;
        else if (count != LAST)
            count <= to_gray(from_gray(count) + 1'b1);
    end

    assign READY = (count == LAST);

endmodule
