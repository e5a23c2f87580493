`timescale 1ns / 1ps

// conversions of the logic and the model, from a wake after a sleep with the clock stopped
// each line of the plan file is one conversion: mode periods code amplitude_a phase_deg conductance_s
module riclock_run;

    localparam real PERIOD_NS = 781.25;
    localparam real STEP_NS = 31.25;
    localparam real STIMULUS_HZ = 1.0e4;
    localparam real PI = 3.14159265358979;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               en = 1'b0;
    logic               start = 1'b0;
    logic        [1:0]  mode = 2'd0;
    logic        [2:0]  periods = 3'd0;
    logic        [4:0]  trim = 5'd16;
    logic               d;
    logic               phi, win, init, sync, busy, done;
    logic signed [15:0] count;
    real                i_source = 0.0;
    real                g_source = 0.0;
    real                vout, v_in, swing;

    real    amplitude = 0.0;
    real    phase = 0.0;
    real    zero_time;
    real    sleep_us;
    logic   stimulus_on = 1'b0;
    logic   clock_on = 1'b0;

    riclock_logic logic_core (
        .clk, .rst_n, .start, .mode, .periods, .d, .phi, .win, .init, .sync, .busy, .done, .count
    );

    riclock_model analog (
        .en, .clk, .phi, .win, .init, .trim, .i_source, .g_source, .d, .vout, .v_in, .swing
    );

    always begin
        wait (clock_on);
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    end

    // the sine restarts its period where sync rises, held over each step at its value in the middle of the step
    always begin
        wait (stimulus_on);
        i_source = amplitude * $sin(2.0 * PI * STIMULUS_HZ * ($realtime - zero_time + STEP_NS / 2) * 1e-9
                                    + phase * PI / 180.0);
        #(STEP_NS);
    end

    integer plan;
    integer number;
    integer fields;
    integer plan_mode;
    integer plan_periods;
    integer plan_code;
    real    plan_amplitude;
    real    plan_phase;
    real    plan_conductance;
    string  path;
    string  line;

    initial begin
        if (!$value$plusargs("plan=%s", path))
            $fatal(1, "riclock_run: no +plan= file");
        if (!$value$plusargs("sleep_us=%f", sleep_us))
            sleep_us = 37.3;
        plan = $fopen(path, "r");
        if (plan == 0)
            $fatal(1, "riclock_run: cannot open %s", path);

        // asleep in reset, then enable, reset and clock start together
        rst_n = 1'b0;
        #(sleep_us * 1000.0);
        en = 1'b1;
        rst_n = 1'b1;
        clock_on = 1'b1;
        @(posedge sync);
        zero_time = $realtime;
        stimulus_on = 1'b1;

        number = 0;
        while ($fgets(line, plan) != 0) begin
            fields = $sscanf(line, "%d %d %d %f %f %f", plan_mode, plan_periods, plan_code,
                             plan_amplitude, plan_phase, plan_conductance);
            if (fields <= 0)
                continue;
            if (fields != 6 || plan_mode < 0 || plan_mode > 3 || plan_periods < 0 || plan_periods > 7
                    || plan_code < 0 || plan_code > 31)
                $fatal(1, "riclock_run: %s: cannot read '%s'", path, line);
            number++;

            // new settings in the gap, start sampled at phase 11
            mode = plan_mode[1:0];
            periods = plan_periods[2:0];
            trim = plan_code[4:0];
            amplitude = plan_amplitude;
            phase = plan_phase;
            g_source = plan_conductance;
            repeat (10) @(posedge clk);
            @(negedge clk) start = 1'b1;
            @(negedge clk) start = 1'b0;
            @(posedge done);
            $display("count_%0d = %0d", number, count);
            $display("swing_mv_%0d = %.3f", number, swing * 1e3);
        end
        $fclose(plan);
        if (number == 0)
            $fatal(1, "riclock_run: %s plans no conversion", path);
        $display("conversions = %0d", number);
        $finish;
    end

endmodule
