// Clock divider and mode synchroniser of the Ormvel buffer.
module ormvel_ctrl (
    input  logic CLK,
    input  logic RST_N,
    input  logic FAST,
    output logic D,
    output logic FASTS,
    output logic READY
);

    logic fast_sampled;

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

    assign READY = 1'b0;  // settling counter not built yet

endmodule
