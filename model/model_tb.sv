// Run harness of the Ormvel model with its control logic, driven by a PWL source file.
`timescale 1ns / 1ps

module model_tb;

    localparam real SOURCE_RESISTANCE = 1.0e3;
    localparam real PIN_CAPACITANCE = 2.0e-12;
    localparam real PIN_TIME_CONSTANT = SOURCE_RESISTANCE * PIN_CAPACITANCE;

    real period = 500.0e-9;
    real supply = 1.2;
    real stop = 12.0e-6;
    real output_step = 1.0e-9;
    real time_step;                               // the model's, so the pin moves between its steps
    int fast_mode = 1;
    int slow_mode = 0;
    string source_file = "vsrc.pwl";
    string output_file = "waveform.txt";

    real source_time[$], source_value[$];
    int rows = 0;

    logic CLK = 1'b0;
    logic RST_N = 1'b0;
    logic FAST = 1'b0;
    logic SLOW = 1'b0;
    logic D, FASTS, MICRO, READY;
    real INP = 0.0;
    real OUT;

    // The model has no bias start-up.
    ormvel_ctrl ctrl (.CLK, .RST_N, .FAST, .SLOW, .BIAS_GOOD(1'b1), .D, .FASTS, .MICRO, .READY);

    ormvel_model model (.CLK, .D, .FASTS, .MICRO, .VDD(supply), .INP, .OUT);

    // SETTINGS
    function automatic real setting(string name, real value);
        real given;
        if ($value$plusargs({name, "=%g"}, given))
            value = given;
        $display("model_tb: %s = %.17g", name, value);
        return value;
    endfunction

    function automatic string file_setting(string name, string value);
        string given;
        if ($value$plusargs({name, "=%s"}, given))
            value = given;
        $display("model_tb: %s = %s", name, value);
        return value;
    endfunction

    function automatic void read_settings();
        period = setting("PERIOD", period);
        supply = setting("VDD", supply);
        stop = setting("STOP", stop);
        output_step = setting("OUTPUT_STEP", output_step);
        time_step = setting("TIME_STEP", model.TIME_STEP);
        if (!$value$plusargs("FAST=%d", fast_mode))
            fast_mode = 1;
        $display("model_tb: FAST = %0d", fast_mode);
        if (!$value$plusargs("SLOW=%d", slow_mode))
            slow_mode = 0;
        $display("model_tb: SLOW = %0d", slow_mode);
        source_file = file_setting("PWL_FILE", source_file);
        output_file = file_setting("OUT_FILE", output_file);
        if (!(period >= 1.0e-9 && supply > 0.0 && stop > 0.0))
            $fatal(1, "model_tb: PERIOD must be at least 1 ns, and VDD and STOP positive");
        if (!(output_step >= 1.0e-12 && time_step >= 1.0e-12))
            $fatal(1, "model_tb: OUTPUT_STEP and TIME_STEP must be at least 1 ps");
        if (fast_mode != 0 && fast_mode != 1)
            $fatal(1, "model_tb: FAST must be 0 or 1");
        if (slow_mode != 0 && slow_mode != 1)
            $fatal(1, "model_tb: SLOW must be 0 or 1");
    endfunction

    // SOURCE
    // One pair a line, "time value", in seconds and volts, with increasing time.
    function automatic void read_source();
        int file = $fopen(source_file, "r");
        string line, rest;
        real pair_time, pair_value;
        if (file == 0)
            $fatal(1, "model_tb: can't open %s", source_file);
        while ($fgets(line, file) != 0) begin
            if ($sscanf(line, "%g %g", pair_time, pair_value) != 2
                    || $sscanf(line, "%g %g %s", pair_time, pair_value, rest) == 3)
                $fatal(1, "model_tb: %s: unreadable line %0d", source_file, source_time.size() + 1);
            if (source_time.size() > 0 && pair_time <= source_time[source_time.size() - 1])
                $fatal(1, "model_tb: %s: time %g does not increase", source_file, pair_time);
            source_time.push_back(pair_time);
            source_value.push_back(pair_value);
        end
        $fclose(file);
        if (source_time.size() == 0)
            $fatal(1, "model_tb: %s holds no pair", source_file);
        $display("model_tb: %0d source pairs", source_time.size());
    endfunction

    // Flat before the first pair and after the last.
    function automatic real source_at(real at);
        int low = 0;
        int high = source_time.size() - 1;
        if (at <= source_time[low])
            return source_value[low];
        if (at >= source_time[high])
            return source_value[high];
        while (high - low > 1) begin
            int middle = (low + high) / 2;
            if (source_time[middle] <= at)
                low = middle;
            else
                high = middle;
        end
        return source_value[low] + (source_value[high] - source_value[low])
               * (at - source_time[low]) / (source_time[high] - source_time[low]);
    endfunction

    // PROCESSES
    // The pin moves a quarter step after the model's steps and the rows are taken 1 ps after their
    // time, so no process reads a value in the same time slot as it is written.
    // Rising edges at PERIOD/4 + 0.5 ns, the phase of the transistor decks.
    task automatic drive_clock();
        #(period * 0.25e9 + 0.5);
        forever begin
            CLK = 1'b1;
            #(period * 0.5e9);
            CLK = 1'b0;
            #(period * 0.5e9);
        end
    endtask

    task automatic drive_reset();
        #(period * 2.0e9);
        RST_N = 1'b1;
    endtask

    // Exact lag of the pin for a source that is linear over each step.
    task automatic drive_pin();
        real decay = $exp(-time_step / PIN_TIME_CONSTANT);
        real earlier = 0.25 * time_step;
        real later, slope;
        longint step = 0;
        INP = source_at(0.0);
        #(earlier * 1.0e9);
        INP = source_at(earlier);
        forever begin
            #(time_step * 1.0e9);
            step++;
            later = (step + 0.25) * time_step;
            slope = (source_at(later) - source_at(earlier)) / time_step;
            INP = source_at(later) - PIN_TIME_CONSTANT * slope
                  + (INP - source_at(earlier) + PIN_TIME_CONSTANT * slope) * decay;
            earlier = later;
        end
    endtask

    task automatic write_rows();
        int file = $fopen(output_file, "w");
        longint last = longint'($floor(stop / output_step + 1.0e-6));
        if (file == 0)
            $fatal(1, "model_tb: can't open %s", output_file);
        #0.001;
        for (longint row = 1; row <= last; row++) begin
            real at = row * output_step;
            #(output_step * 1.0e9);
            $fdisplay(file, "%.12e %.12e %.12e %.12e %.12e %.12e",
                      at, source_at(at), at, OUT, at, CLK ? supply : 0.0);
            rows++;
        end
        $fclose(file);
    endtask

    initial begin
        read_settings();
        read_source();
        FAST = fast_mode[0];
        SLOW = slow_mode[0];
        fork
            drive_clock();
            drive_reset();
            drive_pin();
        join_none
        write_rows();
        $display("model_tb: %0d rows written to %s", rows, output_file);
        $finish;
    end

endmodule
