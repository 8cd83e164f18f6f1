// Self-checking testbench of ormvel_ctrl with the buffer model, on the RTL or on the netlist.
`timescale 1ns/1ps

module logic_tb;

    localparam int SETTLE_PERIODS = 6;    // READY's count in the datasheet
    localparam real FAST_PERIOD = 500.0;
    localparam real SLOW_PERIOD = 5000.0;
    localparam real OUT_TOLERANCE = 2.0e-3;
    localparam int MAX_WAIT = 256;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic FAST = 1'b1;
    logic BIAS_GOOD = 1'b0;
    logic D;
    logic FASTS;
    logic READY;

    logic fast_clock = 1'b1;  // system clock rate, switched along with FAST
    bit started = 1'b0;       // set at the first rising edge, with RST_N low
    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;

    ormvel_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .FAST(FAST),
        .BIAS_GOOD(BIAS_GOOD),
        .D(D),
        .FASTS(FASTS),
        .READY(READY)
    );

    // BUFFER MODEL
    real VDD = 1.2;
    real INP = 0.35;
    real OUT;

    ormvel_model model (
        .CLK(CLK),
        .D(D),
        .FASTS(FASTS),
        .VDD(VDD),
        .INP(INP),
        .OUT(OUT)
    );

    // REFERENCE
    // The state starts cleared, as reset leaves it, so an output that stays unknown after the first
    // edge differs from it.
    logic d_expected = 1'b0;
    logic fast_seen = 1'b0;
    logic fasts_expected = 1'b0;
    logic bias_seen = 1'b0;
    logic bias_expected = 1'b0;
    int periods_settled = 0;  // rising edges since the count last restarted

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            d_expected      <= 1'b0;
            fast_seen       <= 1'b0;
            fasts_expected  <= 1'b0;
            bias_seen       <= 1'b0;
            bias_expected   <= 1'b0;
            periods_settled <= 0;
        end else begin
            d_expected     <= !d_expected;
            fast_seen      <= FAST;
            fasts_expected <= fast_seen;
            bias_seen      <= BIAS_GOOD;
            bias_expected  <= bias_seen;
            if (fast_seen != fasts_expected || !bias_expected)
                periods_settled <= 0;
            else if (periods_settled < MAX_WAIT)
                periods_settled <= periods_settled + 1;
        end
    end

    logic ready_expected;
    assign ready_expected = periods_settled >= SETTLE_PERIODS;

    // CHECKS
    task automatic compare(string step, string name, logic actual, logic expected);
        if (actual !== expected) begin
            failures++;
            $display("FAIL at %0t, %s: %s is %b, expected %b", $realtime, step, name, actual, expected);
        end
    endtask

    task automatic check(string step);
        samples++;
        // Icarus 13 takes $isunknown of a concatenation as true inside a condition, so an
        // unknown bit is found by the reduction XOR.
        if (started && (^{D, FASTS, READY}) === 1'bx)
            unknown_outputs++;
        compare(step, "D", D, d_expected);
        compare(step, "FASTS", FASTS, fasts_expected);
        compare(step, "READY", READY, ready_expected);
        if (READY === 1'b1 && (OUT - INP > OUT_TOLERANCE || INP - OUT > OUT_TOLERANCE)) begin
            failures++;
            $display("FAIL at %0t, %s: OUT is %.4f V with READY high, INP is %.4f V",
                     $realtime, step, OUT, INP);
        end
    endtask

    // CLOCK
    // Every step starts and ends a quarter period before a rising edge, so that an input never
    // changes at the same time as CLK.
    function automatic real period();
        return fast_clock ? FAST_PERIOD : SLOW_PERIOD;
    endfunction

    task automatic clock(int periods, string step);
        repeat (periods) begin
            #(period() / 4) CLK = 1'b1;
            started = 1'b1;
            #(period() / 4) check(step);
            #(period() / 4) CLK = 1'b0;
            #(period() / 4);
        end
    endtask

    // The first periods cover the synchronisers, so that READY can fall before it is awaited.
    task automatic wait_ready(string step);
        int periods = 3;
        clock(periods, step);
        while (READY !== 1'b1 && periods < MAX_WAIT) begin
            clock(1, step);
            periods++;
        end
        clock(2, step);
    endtask

    task automatic hold_low(int periods, string step);
        repeat (periods) #(period()) check(step);
    endtask

    task automatic hold_high(int periods, string step);
        #(period() / 4) CLK = 1'b1;
        repeat (periods) #(period()) check(step);
        CLK = 1'b0;
        #(period() / 4);
    endtask

    task automatic reset(string step);
        RST_N = 1'b0;
        #1 check(step);
        clock(2, step);
        RST_N = 1'b1;
    endtask

    task automatic set_mode(logic fast);
        FAST = fast;
        fast_clock = fast;
    endtask

    // SEQUENCE
    initial begin
        $timeformat(-9, 1, " ns", 0);

        // RST_N is low from time zero, with no edge, so every flip-flop clears at the first rising
        // edge and the outputs are checked from then on. The bias is not good yet at the release.
        clock(2, "power-up reset");
        RST_N = 1'b1;
        clock(SETTLE_PERIODS + 4, "release before the bias is good");
        #(period() / 8) BIAS_GOOD = 1'b1;
        wait_ready("power-up count");

        set_mode(1'b0);
        wait_ready("change to low-power mode");

        set_mode(1'b1);
        wait_ready("change to fast mode");

        // BIAS_GOOD falls while READY is high, and again during a count
        BIAS_GOOD = 1'b0;
        clock(4, "bias lost");
        BIAS_GOOD = 1'b1;
        clock(SETTLE_PERIODS / 2, "count after the bias returned");
        BIAS_GOOD = 1'b0;
        clock(3, "bias lost during a count");
        BIAS_GOOD = 1'b1;
        wait_ready("bias back");

        // BIAS_GOOD glitches, between edges and across one
        BIAS_GOOD = 1'b0;
        #(period() / 8) BIAS_GOOD = 1'b1;
        clock(4, "bias glitch between edges");
        BIAS_GOOD = 1'b0;
        fork
            #(period() / 2) BIAS_GOOD = 1'b1;
        join_none
        wait_ready("bias glitch across an edge");

        // the mode changes while the bias is not good, which then returns during the count
        BIAS_GOOD = 1'b0;
        set_mode(1'b0);
        clock(3, "mode change with the bias lost");
        BIAS_GOOD = 1'b1;
        wait_ready("bias back in low-power mode");
        set_mode(1'b1);
        wait_ready("back to fast mode");

        // FAST glitches, with the clock left alone
        FAST = 1'b0;
        #(period() / 8) FAST = 1'b1;
        clock(4, "glitch between edges");

        FAST = 1'b0;
        fork
            #(period() / 2) FAST = 1'b1;
        join_none
        wait_ready("glitch across an edge");

        set_mode(1'b0);
        clock(5, "count before the reset");
        reset("reset during a count");
        wait_ready("count after the reset");

        hold_low(12, "clock held low");
        clock(3, "clock resumed after low");
        hold_high(12, "clock held high");
        clock(3, "clock resumed after high");

        hold_low(5, "clock stopped for a mode change");
        set_mode(1'b1);
        hold_low(5, "clock stopped after a mode change");
        wait_ready("clock resumed in fast mode");

        reset("second reset");
        wait_ready("count after the second reset");

        if (samples == 0 || !started)
            $fatal(1, "no output was sampled");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
