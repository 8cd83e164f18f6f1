// Self-checking testbench of ormvel_ctrl with the buffer model, on the RTL or on the netlist.
`timescale 1ns/1ps

module logic_tb;

    localparam int SETTLE_PERIODS = 7;    // READY's count in the datasheet
    localparam real FAST_PERIOD = 500.0;
    localparam real SLOW_PERIOD = 5000.0;   // low-power mode
    localparam real MICRO_PERIOD = 20000.0; // micro-power mode
    localparam real OUT_TOLERANCE = 2.0e-3;
    localparam int MAX_WAIT = 256;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic FAST = 1'b1;
    logic SLOW = 1'b0;
    logic BIAS_GOOD = 1'b0;
    logic D;
    logic FASTS;
    logic MICRO;
    logic READY;

    typedef enum {FAST_CLOCK, LOW_POWER_CLOCK, MICRO_CLOCK} rate_t;
    rate_t rate = FAST_CLOCK;  // system clock rate, switched along with the mode
    bit started = 1'b0;       // set at the first rising edge, with RST_N low
    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;

    ormvel_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .FAST(FAST),
        .SLOW(SLOW),
        .BIAS_GOOD(BIAS_GOOD),
        .D(D),
        .FASTS(FASTS),
        .MICRO(MICRO),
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
        .MICRO(MICRO),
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
    logic slow_seen = 1'b0;
    logic micro_expected = 1'b0;
    logic bias_seen = 1'b0;
    logic bias_expected = 1'b0;
    int periods_settled = 0;  // rising edges since the count last restarted

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            d_expected      <= 1'b0;
            fast_seen       <= 1'b0;
            fasts_expected  <= 1'b0;
            slow_seen       <= 1'b0;
            micro_expected  <= 1'b0;
            bias_seen       <= 1'b0;
            bias_expected   <= 1'b0;
            periods_settled <= 0;
        end else begin
            d_expected     <= !d_expected;
            fast_seen      <= FAST;
            fasts_expected <= fast_seen;
            slow_seen      <= SLOW;
            micro_expected <= slow_seen && !fast_seen;
            bias_seen      <= BIAS_GOOD;
            bias_expected  <= bias_seen;
            if (fast_seen != fasts_expected || (slow_seen && !fast_seen) != micro_expected
                || !bias_expected)
                periods_settled <= 0;
            else if (periods_settled < MAX_WAIT)
                periods_settled <= periods_settled + 1;
        end
    end

    logic ready_expected;
    assign ready_expected = periods_settled >= SETTLE_PERIODS;

    // FAST at the last two rising edges, whatever RST_N: MICRO must be low when both were high.
    logic [1:0] fast_at_edges = 2'b00;
    always @(posedge CLK)
        fast_at_edges <= {fast_at_edges[0], FAST};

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
        if (started && (^{D, FASTS, MICRO, READY}) === 1'bx)
            unknown_outputs++;
        compare(step, "D", D, d_expected);
        compare(step, "FASTS", FASTS, fasts_expected);
        compare(step, "MICRO", MICRO, micro_expected);
        compare(step, "READY", READY, ready_expected);
        // the two modes exclude each other, and FAST wins over SLOW
        if (FASTS === 1'b1 && MICRO !== 1'b0) begin
            failures++;
            $display("FAIL at %0t, %s: MICRO is %b with FASTS high", $realtime, step, MICRO);
        end
        if (fast_at_edges == 2'b11 && MICRO !== 1'b0) begin
            failures++;
            $display("FAIL at %0t, %s: MICRO is %b with FAST high at the last two rising edges",
                     $realtime, step, MICRO);
        end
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
        case (rate)
            FAST_CLOCK: return FAST_PERIOD;
            LOW_POWER_CLOCK: return SLOW_PERIOD;
            default: return MICRO_PERIOD;
        endcase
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

    // The clock rate follows the pins at once, as the system switches both together.
    task automatic set_clock();
        if (FAST)
            rate = FAST_CLOCK;
        else if (SLOW)
            rate = MICRO_CLOCK;
        else
            rate = LOW_POWER_CLOCK;
    endtask

    task automatic set_mode(logic fast);
        FAST = fast;
        set_clock();
    endtask

    task automatic set_pins(logic fast, logic slow);
        FAST = fast;
        SLOW = slow;
        set_clock();
    endtask

    // READY and MICRO are checked against fixed values as well as against the reference here.
    task automatic ready_held(int periods, string step);
        repeat (periods) begin
            clock(1, step);
            compare(step, "READY", READY, 1'b1);
            compare(step, "MICRO", MICRO, 1'b0);
        end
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

        // MICRO-POWER MODE
        // Each step starts from the end of the one before, as micro-power periods are long.
        // low-power mode to micro-power mode and back
        set_pins(1'b0, 1'b0);
        wait_ready("change to low-power mode before micro-power mode");
        set_pins(1'b0, 1'b1);
        wait_ready("low-power mode to micro-power mode");
        set_pins(1'b0, 1'b0);
        wait_ready("micro-power mode back to low-power mode");

        // both pins change together: low-power mode to fast mode with SLOW high
        set_pins(1'b1, 1'b1);
        wait_ready("low-power mode to fast mode, both pins");

        // fast mode to micro-power mode and back, with SLOW left high
        set_pins(1'b0, 1'b1);
        wait_ready("fast mode to micro-power mode");
        set_pins(1'b1, 1'b1);
        wait_ready("micro-power mode back to fast mode");

        // SLOW toggles in fast mode, between edges and across them, and READY stays high
        repeat (3) begin
            SLOW = !SLOW;
            ready_held(1, "SLOW toggled in fast mode");
        end
        SLOW = 1'b1;
        #(period() / 8) SLOW = 1'b0;
        ready_held(2, "SLOW glitch between edges in fast mode");
        SLOW = 1'b1;
        fork
            #(period() / 2) SLOW = 1'b0;
        join_none
        ready_held(SETTLE_PERIODS + 2, "SLOW glitch across an edge in fast mode");
        SLOW = 1'b1;
        ready_held(2, "SLOW high in fast mode");

        // both pins change together: fast mode with SLOW high to low-power mode
        set_pins(1'b0, 1'b0);
        wait_ready("fast mode to low-power mode, both pins");

        // SLOW glitches in low-power mode, between edges and across one, which passes one period
        // in micro-power mode
        SLOW = 1'b1;
        #(period() / 8) SLOW = 1'b0;
        clock(4, "SLOW glitch between edges");
        SLOW = 1'b1;
        fork
            #(period() / 2) SLOW = 1'b0;
        join_none
        wait_ready("SLOW glitch across an edge");

        // both pins change together between fast mode and micro-power mode
        set_pins(1'b1, 1'b0);
        wait_ready("low-power mode to fast mode");
        set_pins(1'b0, 1'b1);
        wait_ready("fast mode to micro-power mode, both pins");
        set_pins(1'b1, 1'b0);
        wait_ready("micro-power mode to fast mode, both pins");

        // both pins change half a period apart, across an edge: the first stages take them at
        // consecutive edges, so the decode rests for one period in low-power mode between
        FAST = 1'b0;
        fork
            #(period() / 2) SLOW = 1'b1;
        join_none
        clock(2, "split change to micro-power mode, FAST first");
        compare("split change to micro-power mode", "FASTS", FASTS, 1'b0);
        compare("split change to micro-power mode", "MICRO", MICRO, 1'b0);
        clock(1, "split change to micro-power mode, FAST first");
        compare("split change to micro-power mode", "MICRO", MICRO, 1'b1);
        set_clock();
        wait_ready("split change to micro-power mode, FAST first");

        // SLOW glitches low in micro-power mode across an edge, and RST_N falls during the count
        SLOW = 1'b0;
        fork
            #(period() / 2) SLOW = 1'b1;
        join_none
        clock(5, "SLOW glitch low across an edge");
        reset("reset in micro-power mode");
        wait_ready("count after the reset in micro-power mode");

        SLOW = 1'b0;
        fork
            #(period() / 2) FAST = 1'b1;
        join_none
        clock(2, "split change to fast mode, SLOW first");
        compare("split change to fast mode", "FASTS", FASTS, 1'b0);
        compare("split change to fast mode", "MICRO", MICRO, 1'b0);
        clock(1, "split change to fast mode, SLOW first");
        compare("split change to fast mode", "FASTS", FASTS, 1'b1);
        set_clock();
        wait_ready("split change to fast mode, SLOW first");

        $display("simulated_us = %0d", int'($realtime / 1000.0));
        if (samples == 0 || !started)
            $fatal(1, "no output was sampled");
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $finish;
    end

endmodule
