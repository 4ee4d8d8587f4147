// ----------------------------------------------------------------------
// model_tb.sv  model points, curves and channel table
// ----------------------------------------------------------------------

`timescale 1ns / 1ps

module model_tb;

    localparam int  CODES        = 12;
    localparam int  CHANNELS     = 27;
    localparam real TUNE_LOW     = 0.2;
    localparam real TUNE_HIGH    = 1.2;
    localparam real TUNE_MIDDLE  = 0.7;
    localparam real CURVE_STEP   = 0.05;
    localparam real SEARCH_STEP  = 0.005;
    localparam real TUNE_RESOLUTION = 1e-6;

    logic [3:0] code = 4'd0;
    real        vtune = TUNE_MIDDLE;
    real        vdd;
    real        temp;
    real        frequency;

    rostank_model model (
        .code      (code),
        .vtune     (vtune),
        .vdd       (vdd),
        .temp      (temp),
        .frequency (frequency)
    );

    // ------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------

    task automatic evaluate(input int setting, input real tuning, output real result);
        code  = setting[3:0];
        vtune = tuning;
        #1;
        result = frequency;
    endtask

    function automatic real distance(input real a, input real b);
        distance = a > b ? a - b : b - a;
    endfunction

    function automatic real channel_mhz(input int channel);
        if (channel == 0)
            channel_mhz = 4.0 * 868.3;
        else if (channel <= 10)
            channel_mhz = 4.0 * (906.0 + 2.0 * (channel - 1));
        else
            channel_mhz = 2.0 * (2405.0 + 5.0 * (channel - 11));
    endfunction

    // tuning voltage between low and high where the code meets the target
    task automatic bisect(input int setting, input real target, input real low, input real high,
                          output real tuning);
        real f_low, f_middle, middle;
        evaluate(setting, low, f_low);
        while (high - low > TUNE_RESOLUTION) begin
            middle = 0.5 * (low + high);
            evaluate(setting, middle, f_middle);
            if ((f_middle - target) * (f_low - target) > 0.0) begin
                low = middle;
                f_low = f_middle;
            end else
                high = middle;
        end
        tuning = 0.5 * (low + high);
    endtask

    // ------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------

    initial begin
        string table_path, points_path, line;
        int    handle, number, setting, steps, best_code;
        real   tuning, result, target, best_tuning, f_before, f_after, crossing, low;

        if (!$value$plusargs("coefficients=%s", table_path))
            $fatal(1, "model_tb: no +coefficients= table given");
        if (!$value$plusargs("vdd=%f", vdd))
            $fatal(1, "model_tb: no +vdd= given");
        if (!$value$plusargs("temp=%f", temp))
            $fatal(1, "model_tb: no +temp= given");
        model.load(table_path);

        // requested points, one "code vtune" pair a line, to the hertz
        // because a pushing of 0.1 MHz/V over a 50 mV step is 5 kHz
        if ($value$plusargs("points=%s", points_path)) begin
            handle = $fopen(points_path, "r");
            if (handle == 0)
                $fatal(1, "model_tb: cannot open %s", points_path);
            number = 0;
            while ($fgets(line, handle)) begin
                number++;
                if ($sscanf(line, "%d %f", setting, tuning) != 2)
                    $fatal(1, "model_tb: %s:%0d: expected a code and a tuning voltage", points_path, number);
                evaluate(setting, tuning, result);
                $display("model %0d %.4f %.6f", setting, tuning, result / 1e6);
            end
            $fclose(handle);
        end

        if ($test$plusargs("points_only"))
            $finish;

        // curves
        steps = $rtoi((TUNE_HIGH - TUNE_LOW) / CURVE_STEP + 0.5);
        for (setting = 0; setting < CODES; setting++)
            for (int step = 0; step <= steps; step++) begin
                tuning = TUNE_LOW + step * CURVE_STEP;
                evaluate(setting, tuning, result);
                $display("curve %0d %.2f %.4f", setting, tuning, result / 1e6);
            end

        if ($test$plusargs("no_channels"))
            $finish;

        // channel table: every crossing of the target on a 5 mV scan, the
        // one nearest the middle of the tuning range wins
        steps = $rtoi((TUNE_HIGH - TUNE_LOW) / SEARCH_STEP + 0.5);
        for (int channel = 0; channel < CHANNELS; channel++) begin
            target = channel_mhz(channel) * 1e6;
            best_code = -1;
            best_tuning = 0.0;
            for (setting = 0; setting < CODES; setting++) begin
                evaluate(setting, TUNE_LOW, f_before);
                for (int step = 1; step <= steps; step++) begin
                    low = TUNE_LOW + (step - 1) * SEARCH_STEP;
                    evaluate(setting, low + SEARCH_STEP, f_after);
                    if ((f_before - target) * (f_after - target) <= 0.0 && f_before != f_after) begin
                        bisect(setting, target, low, low + SEARCH_STEP, crossing);
                        if (best_code < 0 || distance(crossing, TUNE_MIDDLE) < distance(best_tuning, TUNE_MIDDLE)) begin
                            best_code = setting;
                            best_tuning = crossing;
                        end
                    end
                    f_before = f_after;
                end
            end
            if (best_code < 0)
                $display("channel %0d %.1f unreached", channel, target / 1e6);
            else
                $display("channel %0d %.1f %0d %.4f", channel, target / 1e6, best_code, best_tuning);
        end
        $finish;
    end

endmodule
