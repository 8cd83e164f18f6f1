// Real-number model of the Ormvel buffer.
`timescale 1ns / 1ps

module ormvel_model #(
    // ATTENUATORS
    parameter real ATT_POS_FAST = 1.0 / 3.0,
    parameter real ATT_POS_LOW_POWER = 1.0 / 3.0,
    parameter real ATT_POS_MICRO = 1.0 / 3.0,
    parameter real ATT_NEG_FAST = 1.0 / 3.0,
    parameter real ATT_NEG_LOW_POWER = 1.0 / 3.0,
    parameter real ATT_NEG_MICRO = 1.0 / 3.0,
    parameter real HOLD_FAST = 40.0e-9,           // s
    parameter real HOLD_LOW_POWER = 140.0e-9,
    parameter real HOLD_MICRO = 500.0e-9,
    parameter real CARRY_FAST = 0.06,             // share of the gate voltage a path takes over
    parameter real CARRY_LOW_POWER = 0.06,
    parameter real CARRY_MICRO = 0.06,
    parameter real SHARE_FAST = 0.1,              // share of A - OUT that OUT takes at a path change
    parameter real SHARE_LOW_POWER = 0.1,
    parameter real SHARE_MICRO = 0.1,

    // AMPLIFIER
    parameter real GAIN_LO_FAST = 3000.0,         // open-loop DC gain at LEVEL_LO
    parameter real GAIN_HI_FAST = 3000.0,         // and at LEVEL_HI
    parameter real GAIN_LO_LOW_POWER = 3000.0,
    parameter real GAIN_HI_LOW_POWER = 3000.0,
    parameter real GAIN_LO_MICRO = 3000.0,
    parameter real GAIN_HI_MICRO = 3000.0,
    parameter real GBW_LO_FAST = 3.0e6,           // Hz, gain times the dominant pole
    parameter real GBW_HI_FAST = 3.0e6,
    parameter real GBW_LO_LOW_POWER = 0.8e6,
    parameter real GBW_HI_LOW_POWER = 0.8e6,
    parameter real GBW_LO_MICRO = 0.2e6,
    parameter real GBW_HI_MICRO = 0.2e6,
    parameter real ZERO_LO_FAST = 2.0e6,          // Hz
    parameter real ZERO_HI_FAST = 2.0e6,
    parameter real ZERO_LO_LOW_POWER = 0.5e6,
    parameter real ZERO_HI_LOW_POWER = 0.5e6,
    parameter real ZERO_LO_MICRO = 0.125e6,
    parameter real ZERO_HI_MICRO = 0.125e6,
    parameter real NATURAL_LO_FAST = 5.0e6,       // Hz, the pole pair above the crossover
    parameter real NATURAL_HI_FAST = 5.0e6,
    parameter real NATURAL_LO_LOW_POWER = 1.5e6,
    parameter real NATURAL_HI_LOW_POWER = 1.5e6,
    parameter real NATURAL_LO_MICRO = 0.4e6,
    parameter real NATURAL_HI_MICRO = 0.4e6,
    parameter real DAMPING_LO_FAST = 1.0,
    parameter real DAMPING_HI_FAST = 1.0,
    parameter real DAMPING_LO_LOW_POWER = 1.0,
    parameter real DAMPING_HI_LOW_POWER = 1.0,
    parameter real DAMPING_LO_MICRO = 1.0,
    parameter real DAMPING_HI_MICRO = 1.0,
    parameter real LEVEL_LO_FAST = 0.1,           // V at OUT
    parameter real LEVEL_HI_FAST = 0.3,
    parameter real LEVEL_LO_LOW_POWER = 0.1,
    parameter real LEVEL_HI_LOW_POWER = 0.3,
    parameter real LEVEL_LO_MICRO = 0.1,
    parameter real LEVEL_HI_MICRO = 0.3,
    parameter real SLEW_UP_FAST = 1.5e6,          // V/s
    parameter real SLEW_DOWN_FAST = 1.5e6,
    parameter real SLEW_UP_LOW_POWER = 0.4e6,
    parameter real SLEW_DOWN_LOW_POWER = 0.4e6,
    parameter real SLEW_UP_MICRO = 0.1e6,
    parameter real SLEW_DOWN_MICRO = 0.1e6,
    parameter real OFFSET_FAST = 0.0,             // V, referred to the amplifier input
    parameter real OFFSET_LOW_POWER = 0.0,
    parameter real OFFSET_MICRO = 0.0,
    parameter real GAP_FAST = 0.015,              // V from either rail
    parameter real GAP_LOW_POWER = 0.015,
    parameter real GAP_MICRO = 0.015,

    // INTEGRATION
    parameter real TIME_STEP = 1.0e-9             // s
) (
    input  logic CLK,
    input  logic D,
    input  logic FASTS,
    input  logic MICRO,
    input  real  VDD,
    input  real  INP,
    output real  OUT
);

    typedef bit [1:0] mode_t;
    localparam mode_t LOW_POWER = 2'd0;
    localparam mode_t FAST = 2'd1;
    localparam mode_t MICRO_POWER = 2'd2;
    localparam int MODES = 3;
    localparam bit PATH_Q = 1'b0;
    localparam bit PATH_P = 1'b1;
    localparam real TWO_PI = 6.283185307179586;
    localparam int SUBSTEPS = 8;                  // integration steps in each TIME_STEP

    real att_pos[MODES], att_neg[MODES], hold[MODES], carry[MODES], share[MODES];
    real gain_lo[MODES], gain_hi[MODES], gbw_lo[MODES], gbw_hi[MODES], zero_lo[MODES], zero_hi[MODES];
    real natural_lo[MODES], natural_hi[MODES], damping_lo[MODES], damping_hi[MODES];
    real level_lo[MODES], level_hi[MODES];
    real slew_up[MODES], slew_down[MODES], offset[MODES], gap[MODES];
    real time_step;

    real first;                                   // V, first stage, scaled to OUT
    real level;                                   // V, OUT
    real speed;                                   // V/s, dOUT/dt
    bit powered = 1'b0;
    bit path_now;
    real hold_until[2];                           // s, per path
    real held_inp[2], held_out[2];
    real carried_pos[2], carried_neg[2];          // V, gates at the path's last connection
    real gate_pos, gate_neg;

    // RUN-TIME SETTINGS
    // A plusarg of the parameter's own name (+GBW_LO_FAST=2.5e6) overrides it, so one build serves
    // every set of parameters. Each override is echoed for the runner to check.
    function automatic real setting(string name, real value);
        real given;
        if ($value$plusargs({name, "=%g"}, given)) begin
            $display("ormvel_model: %s = %.17g", name, given);
            return given;
        end
        return value;
    endfunction

    function automatic void read_settings();
        att_pos[FAST] = setting("ATT_POS_FAST", ATT_POS_FAST);
        att_pos[LOW_POWER] = setting("ATT_POS_LOW_POWER", ATT_POS_LOW_POWER);
        att_pos[MICRO_POWER] = setting("ATT_POS_MICRO", ATT_POS_MICRO);
        att_neg[FAST] = setting("ATT_NEG_FAST", ATT_NEG_FAST);
        att_neg[LOW_POWER] = setting("ATT_NEG_LOW_POWER", ATT_NEG_LOW_POWER);
        att_neg[MICRO_POWER] = setting("ATT_NEG_MICRO", ATT_NEG_MICRO);
        hold[FAST] = setting("HOLD_FAST", HOLD_FAST);
        hold[LOW_POWER] = setting("HOLD_LOW_POWER", HOLD_LOW_POWER);
        hold[MICRO_POWER] = setting("HOLD_MICRO", HOLD_MICRO);
        carry[FAST] = setting("CARRY_FAST", CARRY_FAST);
        carry[LOW_POWER] = setting("CARRY_LOW_POWER", CARRY_LOW_POWER);
        carry[MICRO_POWER] = setting("CARRY_MICRO", CARRY_MICRO);
        share[FAST] = setting("SHARE_FAST", SHARE_FAST);
        share[LOW_POWER] = setting("SHARE_LOW_POWER", SHARE_LOW_POWER);
        share[MICRO_POWER] = setting("SHARE_MICRO", SHARE_MICRO);
        gain_lo[FAST] = setting("GAIN_LO_FAST", GAIN_LO_FAST);
        gain_hi[FAST] = setting("GAIN_HI_FAST", GAIN_HI_FAST);
        gain_lo[LOW_POWER] = setting("GAIN_LO_LOW_POWER", GAIN_LO_LOW_POWER);
        gain_hi[LOW_POWER] = setting("GAIN_HI_LOW_POWER", GAIN_HI_LOW_POWER);
        gain_lo[MICRO_POWER] = setting("GAIN_LO_MICRO", GAIN_LO_MICRO);
        gain_hi[MICRO_POWER] = setting("GAIN_HI_MICRO", GAIN_HI_MICRO);
        gbw_lo[FAST] = setting("GBW_LO_FAST", GBW_LO_FAST);
        gbw_hi[FAST] = setting("GBW_HI_FAST", GBW_HI_FAST);
        gbw_lo[LOW_POWER] = setting("GBW_LO_LOW_POWER", GBW_LO_LOW_POWER);
        gbw_hi[LOW_POWER] = setting("GBW_HI_LOW_POWER", GBW_HI_LOW_POWER);
        gbw_lo[MICRO_POWER] = setting("GBW_LO_MICRO", GBW_LO_MICRO);
        gbw_hi[MICRO_POWER] = setting("GBW_HI_MICRO", GBW_HI_MICRO);
        zero_lo[FAST] = setting("ZERO_LO_FAST", ZERO_LO_FAST);
        zero_hi[FAST] = setting("ZERO_HI_FAST", ZERO_HI_FAST);
        zero_lo[LOW_POWER] = setting("ZERO_LO_LOW_POWER", ZERO_LO_LOW_POWER);
        zero_hi[LOW_POWER] = setting("ZERO_HI_LOW_POWER", ZERO_HI_LOW_POWER);
        zero_lo[MICRO_POWER] = setting("ZERO_LO_MICRO", ZERO_LO_MICRO);
        zero_hi[MICRO_POWER] = setting("ZERO_HI_MICRO", ZERO_HI_MICRO);
        natural_lo[FAST] = setting("NATURAL_LO_FAST", NATURAL_LO_FAST);
        natural_hi[FAST] = setting("NATURAL_HI_FAST", NATURAL_HI_FAST);
        natural_lo[LOW_POWER] = setting("NATURAL_LO_LOW_POWER", NATURAL_LO_LOW_POWER);
        natural_hi[LOW_POWER] = setting("NATURAL_HI_LOW_POWER", NATURAL_HI_LOW_POWER);
        natural_lo[MICRO_POWER] = setting("NATURAL_LO_MICRO", NATURAL_LO_MICRO);
        natural_hi[MICRO_POWER] = setting("NATURAL_HI_MICRO", NATURAL_HI_MICRO);
        damping_lo[FAST] = setting("DAMPING_LO_FAST", DAMPING_LO_FAST);
        damping_hi[FAST] = setting("DAMPING_HI_FAST", DAMPING_HI_FAST);
        damping_lo[LOW_POWER] = setting("DAMPING_LO_LOW_POWER", DAMPING_LO_LOW_POWER);
        damping_hi[LOW_POWER] = setting("DAMPING_HI_LOW_POWER", DAMPING_HI_LOW_POWER);
        damping_lo[MICRO_POWER] = setting("DAMPING_LO_MICRO", DAMPING_LO_MICRO);
        damping_hi[MICRO_POWER] = setting("DAMPING_HI_MICRO", DAMPING_HI_MICRO);
        level_lo[FAST] = setting("LEVEL_LO_FAST", LEVEL_LO_FAST);
        level_hi[FAST] = setting("LEVEL_HI_FAST", LEVEL_HI_FAST);
        level_lo[LOW_POWER] = setting("LEVEL_LO_LOW_POWER", LEVEL_LO_LOW_POWER);
        level_hi[LOW_POWER] = setting("LEVEL_HI_LOW_POWER", LEVEL_HI_LOW_POWER);
        level_lo[MICRO_POWER] = setting("LEVEL_LO_MICRO", LEVEL_LO_MICRO);
        level_hi[MICRO_POWER] = setting("LEVEL_HI_MICRO", LEVEL_HI_MICRO);
        slew_up[FAST] = setting("SLEW_UP_FAST", SLEW_UP_FAST);
        slew_down[FAST] = setting("SLEW_DOWN_FAST", SLEW_DOWN_FAST);
        slew_up[LOW_POWER] = setting("SLEW_UP_LOW_POWER", SLEW_UP_LOW_POWER);
        slew_down[LOW_POWER] = setting("SLEW_DOWN_LOW_POWER", SLEW_DOWN_LOW_POWER);
        slew_up[MICRO_POWER] = setting("SLEW_UP_MICRO", SLEW_UP_MICRO);
        slew_down[MICRO_POWER] = setting("SLEW_DOWN_MICRO", SLEW_DOWN_MICRO);
        offset[FAST] = setting("OFFSET_FAST", OFFSET_FAST);
        offset[LOW_POWER] = setting("OFFSET_LOW_POWER", OFFSET_LOW_POWER);
        offset[MICRO_POWER] = setting("OFFSET_MICRO", OFFSET_MICRO);
        gap[FAST] = setting("GAP_FAST", GAP_FAST);
        gap[LOW_POWER] = setting("GAP_LOW_POWER", GAP_LOW_POWER);
        gap[MICRO_POWER] = setting("GAP_MICRO", GAP_MICRO);
        time_step = setting("TIME_STEP", TIME_STEP);
    endfunction

    function automatic void check_settings();
        foreach (att_pos[mode]) begin
            if (!(att_pos[mode] > 0.0 && att_pos[mode] <= 1.0 && att_neg[mode] > 0.0 && att_neg[mode] <= 1.0))
                $fatal(1, "ormvel_model: ATT must lie in (0, 1]");
            if (!(carry[mode] >= 0.0 && carry[mode] < 1.0 && share[mode] >= 0.0 && share[mode] < 1.0))
                $fatal(1, "ormvel_model: CARRY and SHARE must lie in [0, 1)");
            if (!(gain_lo[mode] > 0.0 && gain_hi[mode] > 0.0 && gbw_lo[mode] > 0.0 && gbw_hi[mode] > 0.0))
                $fatal(1, "ormvel_model: GAIN and GBW must be positive");
            if (!(zero_lo[mode] > 0.0 && zero_hi[mode] > 0.0 && natural_lo[mode] > 0.0 && natural_hi[mode] > 0.0
                  && damping_lo[mode] > 0.0 && damping_hi[mode] > 0.0))
                $fatal(1, "ormvel_model: ZERO, NATURAL and DAMPING must be positive");
            if (!(slew_up[mode] > 0.0 && slew_down[mode] > 0.0))
                $fatal(1, "ormvel_model: SLEW must be positive");
            if (!(level_hi[mode] > level_lo[mode]))
                $fatal(1, "ormvel_model: LEVEL_HI must lie above LEVEL_LO");
            if (!(gap[mode] >= 0.0 && hold[mode] >= 0.0))
                $fatal(1, "ormvel_model: GAP and HOLD must not be negative");
        end
        if (!(time_step >= 1.0e-12))
            $fatal(1, "ormvel_model: TIME_STEP must be at least 1 ps");
    endfunction

    // Scaled inside one expression, $realtime comes out rounded to whole nanoseconds in Verilator
    // 5.046, so it is copied to a variable first.
    function automatic real seconds();
        real nanoseconds = $realtime;
        return nanoseconds * 1.0e-9;
    endfunction

    // An unknown D, FASTS or MICRO, before the logic is reset, counts as 0. FASTS wins over MICRO,
    // as in the analog blocks.
    function automatic mode_t active_mode();
        if (FASTS === 1'b1)
            return FAST;
        if (MICRO === 1'b1)
            return MICRO_POWER;
        return LOW_POWER;
    endfunction

    function automatic bit driving_path();
        return (D === 1'b1) ? PATH_P : PATH_Q;
    endfunction

    // AMPLIFIER HELPERS
    function automatic real between_levels(mode_t mode, real low, real high);
        real fraction = (level - level_lo[mode]) / (level_hi[mode] - level_lo[mode]);
        if (fraction < 0.0)
            fraction = 0.0;
        if (fraction > 1.0)
            fraction = 1.0;
        return low + fraction * (high - low);
    endfunction

    function automatic real limited(real value, real low, real high);
        if (value < low)
            return low;
        if (value > high)
            return high;
        return value;
    endfunction

    // PATH CHANGE
    // The incoming path's X shares charge with the pair's gates, which keep CARRY of the voltage
    // they had. Its A, pre-charged from the pin, shares charge with OUT.
    function automatic void change_path(mode_t mode, bit path);
        real moved = share[mode] * (INP - level);
        carried_pos[path] = gate_pos;
        carried_neg[path] = gate_neg;
        level += moved;
        first += moved;
    endfunction

    // TIME STEP
    // Inputs are taken at the start of the step. The gates follow 1 - CARRY of their X,
    // X = VDD + ATT (A - VDD), where A is held for HOLD after each falling CLK edge. The amplifier is
    // the fitted loop gain over ATT_NEG: a first stage of GAIN and GBW whose rate bends over
    // towards SLEW_UP and SLEW_DOWN, then the zero over the pole pair. Both are integrated in
    // SUBSTEPS steps.
    function automatic void advance();
        mode_t mode = active_mode();
        bit path = driving_path();
        bit holding;
        real step = time_step / SUBSTEPS;
        real gain, pole, zero, natural, damping, linear, limit, pull, target, kept;

        if (path != path_now) begin
            change_path(mode, path);
            path_now = path;
        end
        holding = seconds() < hold_until[path];
        kept = 1.0 - carry[mode];

        repeat (SUBSTEPS) begin
            gain = between_levels(mode, gain_lo[mode], gain_hi[mode]);
            pole = TWO_PI * between_levels(mode, gbw_lo[mode], gbw_hi[mode]) / gain;
            zero = TWO_PI * between_levels(mode, zero_lo[mode], zero_hi[mode]);
            natural = TWO_PI * between_levels(mode, natural_lo[mode], natural_hi[mode]);
            damping = between_levels(mode, damping_lo[mode], damping_hi[mode]);

            gate_pos = kept * (VDD + att_pos[mode] * ((holding ? held_inp[path] : INP) - VDD))
                       + carry[mode] * carried_pos[path];
            gate_neg = kept * (VDD + att_neg[mode] * ((holding ? held_out[path] : level) - VDD))
                       + carry[mode] * carried_neg[path];

            // first stage
            // The rate bends over softly towards SLEW rather than clipping at it. In micro-power
            // mode the step pair drives the input pair to the end of its linear range, where a
            // clip rose a third faster than the transistors. This curve gave the held core's
            // largest rates for 65 mV and 130 mV at the gates within 5% at tt and ff_hot, and a
            // tanh up to 13% high.
            linear = pole * (gain * (gate_pos - gate_neg + offset[mode]) - first);
            limit = (linear > 0.0) ? slew_up[mode] : slew_down[mode];
            pull = linear / $sqrt(1.0 + (linear / limit) ** 2);
            first += pull * step;

            // zero and pole pair: OUT'' + 2 damping natural OUT' + natural^2 OUT = natural^2 target
            target = first + pull / zero;
            speed = (speed + step * natural * natural * (target - level))
                    / (1.0 + 2.0 * damping * natural * step + natural * natural * step * step);
            level += speed * step;

            // rail gap
            if (level < gap[mode] || level > VDD - gap[mode]) begin
                level = limited(level, gap[mode], VDD - gap[mode]);
                first = level;
                speed = 0.0;
            end
        end
        OUT = level;
    endfunction

    // HOLD
    // At each falling CLK edge the driving path opens a, so A of both attenuators keeps its value
    // for HOLD while the idle paths are pre-charged from the pin.
    always @(negedge CLK) begin
        if (powered) begin
            hold_until[driving_path()] <= seconds() + hold[active_mode()];
            held_inp[driving_path()] <= INP;
            held_out[driving_path()] <= level;
        end
    end

    // STEPPING
    // OUT starts at mid-supply on the first step, once VDD is driven, with the gates at rest.
    initial begin
        read_settings();
        check_settings();
        hold_until = '{-1.0, -1.0};
        OUT = 0.0;
        forever begin
            // verilator lint_off ZERODLY
            #(time_step * 1.0e9);
            // verilator lint_on ZERODLY
            if (!powered) begin
                level = 0.5 * VDD;
                first = level;
                speed = 0.0;
                path_now = driving_path();
                gate_pos = VDD + att_pos[active_mode()] * (INP - VDD);
                gate_neg = VDD + att_neg[active_mode()] * (level - VDD);
                carried_pos = '{gate_pos, gate_pos};
                carried_neg = '{gate_neg, gate_neg};
                powered = 1'b1;
            end
            advance();
        end
    end

endmodule
