// Self-checking testbench of ormvel_ctrl, on its RTL with the buffer model or on its netlist.
`timescale 1ns/1ps

module logic_tb;

    localparam real FAST_PERIOD = 500.0;
    localparam real SLOW_PERIOD = 5000.0;
    localparam real OUT_TOLERANCE = 2.0e-3;
    localparam int MAX_WAIT = 256;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic FAST = 1'b1;
    logic D;
    logic FASTS;
    logic READY;

    logic fast_clock = 1'b1;  // system clock rate, switched along with FAST
    bit started = 1'b0;       // set at the first rising edge after power-up reset
    int failures = 0;
    int unknown_outputs = 0;
    int samples = 0;

    ormvel_ctrl dut (
        .CLK(CLK),
        .RST_N(RST_N),
        .FAST(FAST),
        .D(D),
        .FASTS(FASTS),
        .READY(READY)
    );

`ifndef NETLIST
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
    logic d_expected;
    logic fast_seen;
    logic fasts_expected;
    int periods_settled;  // rising edges since reset release or the last change of FASTS

    always @(posedge CLK or negedge RST_N) begin
        if (!RST_N) begin
            d_expected      <= 1'b0;
            fast_seen       <= 1'b0;
            fasts_expected  <= 1'b0;
            periods_settled <= 0;
        end else begin
            d_expected     <= !d_expected;
            fast_seen      <= FAST;
            fasts_expected <= fast_seen;
            if (fast_seen != fasts_expected)
                periods_settled <= 0;
            else if (periods_settled < MAX_WAIT)
                periods_settled <= periods_settled + 1;
        end
    end

    logic ready_expected;
    assign ready_expected = periods_settled >= dut.SETTLE_PERIODS;
`endif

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
`ifndef NETLIST
        compare(step, "D", D, d_expected);
        compare(step, "FASTS", FASTS, fasts_expected);
        compare(step, "READY", READY, ready_expected);
        if (READY === 1'b1 && (OUT - INP > OUT_TOLERANCE || INP - OUT > OUT_TOLERANCE)) begin
            failures++;
            $display("FAIL at %0t, %s: OUT is %.4f V with READY high, INP is %.4f V",
                     $realtime, step, OUT, INP);
        end
`endif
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
            if (RST_N)
                started = 1'b1;
            #(period() / 4) check(step);
            #(period() / 4) CLK = 1'b0;
            #(period() / 4);
        end
    endtask

    // The first periods cover the synchroniser, so that READY can fall before it is awaited.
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

        // RST_N is low from time zero, with no edge, so the RTL flip-flops clear at the first
        // rising edge and the outputs are checked from then on.
        clock(2, "power-up reset");
        RST_N = 1'b1;
        wait_ready("power-up count");

        set_mode(1'b0);
        wait_ready("change to low-power mode");

        set_mode(1'b1);
        wait_ready("change to fast mode");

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
            $fatal(1, "no output was sampled after reset");
`ifdef NETLIST
        $display("unknown_outputs = %0d", unknown_outputs);
`else
        $display("failures = %0d", failures);
`endif
        $finish;
    end

endmodule
