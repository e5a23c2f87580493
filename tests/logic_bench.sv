`timescale 1ns / 1ps

module logic_bench;

    localparam real PERIOD_NS = 781.25;
    localparam real STEP_NS = 31.25;
    localparam real STIMULUS_NS = 100000.0;
    localparam real STOP_NS = 37300.0;
    localparam real PI = 3.14159265358979;
    localparam real FULL_SCALE = 40.0e-9;
    localparam real CONDUCTANCE = 1.0 / 334.0e3;
    localparam int  CYCLE_LIMIT = 60000;

    // the loop leaves up to 1.75 counts of residue in a window
    localparam real COUNT_TOLERANCE = 2.0;

    localparam logic [1:0] MODE_REAL = 2'd0;
    localparam logic [1:0] MODE_IMAG = 2'd1;
    localparam logic [1:0] MODE_DC_HIGH = 2'd2;
    localparam logic [1:0] MODE_DC_LOW = 2'd3;

    logic               clk = 1'b0;
    logic               rst_n;
    logic               en = 1'b0;
    logic               start = 1'b0;
    logic        [1:0]  mode = MODE_REAL;
    logic        [2:0]  periods = 3'd0;
    logic        [4:0]  trim = 5'd16;
    logic               d;
    logic               phi, win, init, sync, busy, done;
    logic signed [15:0] count;
    real                i_source = 0.0;
    real                g_source = CONDUCTANCE;
    real                vout, v_in, swing;

    riclock_logic logic_core (
        .clk, .rst_n, .start, .mode, .periods, .d, .phi, .win, .init, .sync, .busy, .done, .count
    );

    riclock_model analog (
        .en, .clk, .phi, .win, .init, .trim, .i_source, .g_source, .d, .vout, .v_in, .swing
    );

    // score
    int    failures = 0;
    int    checks = 0;
    int    case_failures = 0;
    int    case_checks = 0;
    string case_name = "wake";

    task automatic check(input bit condition, input string what);
        checks++;
        case_checks++;
        if (!condition) begin
            failures++;
            case_failures++;
            $display("FAIL %s at %0.3f ns: %s", case_name, $realtime, what);
        end
    endtask

    task automatic begin_case(input string name);
        $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
        case_name = name;
        case_checks = 0;
        case_failures = 0;
    endtask

    task automatic report;
        $display("case %s: %0d checks, %0d failed", case_name, case_checks, case_failures);
        $display("failures = %0d", failures);
        $display("checks = %0d", checks);
        $finish;
    endtask

    // clock
    logic clock_on = 1'b0;
    int   cycle = 0;

    always begin
        wait (clock_on);
        #(PERIOD_NS / 2) clk = 1'b1;
        #(PERIOD_NS / 2) clk = 1'b0;
    end

    always @(posedge clk) begin
        cycle++;
        if (cycle > CYCLE_LIMIT) begin
            check(1'b0, $sformatf("still running after %0d cycles", CYCLE_LIMIT));
            report();
        end
    end

    // stimulus
    // The sine restarts its period at the first rise of sync after a wake, a clock restart or a
    // reset, and its steps restart with it, so every clock edge stays on a step boundary.
    real  amplitude = 0.0;
    real  phase_deg = 0.0;
    real  offset = 0.0;
    real  zero_time = 0.0;
    logic stimulus_on = 1'b0;
    logic realign = 1'b0;

    always begin : stimulus
        wait (stimulus_on);
        i_source = offset + amplitude * $sin(2.0 * PI * ($realtime - zero_time + STEP_NS / 2) / STIMULUS_NS
                                             + phase_deg * PI / 180.0);
        #(STEP_NS);
    end

    always @(posedge sync) begin
        if (realign) begin
            zero_time = $realtime;
            realign = 1'b0;
            stimulus_on = 1'b1;
            disable stimulus;
        end else if (stimulus_on) begin
            real since;
            since = $realtime - zero_time;
            since = since - STIMULUS_NS * $floor(since / STIMULUS_NS + 0.5);
            check($abs(since) < 0.01, $sformatf("sync rises %0.3f ns from the upward zero crossing", since));
        end
    end

    // own phase counter
    int   phase = 127;
    logic init_expected = 1'b1;

    always @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase = 127;
            init_expected = 1'b1;
        end else begin
            phase = (phase + 1) % 128;
            if (phase == 64)
                init_expected = 1'b0;
        end

    function automatic logic phase_sign(input logic [1:0] selected, input int p);
        case (selected)
            MODE_REAL:    return p < 64;
            MODE_IMAG:    return p < 32 || p >= 96;
            MODE_DC_HIGH: return 1'b1;
            default:      return 1'b0;
        endcase
    endfunction

    // conversion under test
    logic [1:0] conversion_mode = MODE_REAL;
    int         conversion_cycles = 128;
    int         start_cycle = 0;
    int         open_wait = 0;
    int         window_cycles = 0;
    int         windows_opened = 0;
    logic       window_aborted = 1'b0;
    logic       result_held = 1'b0;
    logic signed [15:0] result = 16'sd0;

    always @(negedge rst_n) begin
        window_aborted = 1'b1;
        result_held = 1'b0;
    end

    // every cycle, half a cycle after the edge
    logic               previous_win = 1'b0;
    logic               previous_phi;
    logic               previous_d;
    logic signed [15:0] previous_count;

    always @(negedge clk) begin
        if (rst_n) begin
            check(sync == (phase == 0), $sformatf("sync %b at p = %0d", sync, phase));
            check(init == init_expected, $sformatf("init %b at p = %0d", init, phase));
        end

        if (win && !previous_win) begin
            check(phase == 0 && sync, $sformatf("window opens at p = %0d", phase));
            check(cycle - start_cycle == open_wait,
                  $sformatf("window opens %0d cycles after start, %0d expected", cycle - start_cycle, open_wait));
            window_cycles = 0;
            window_aborted = 1'b0;
            windows_opened++;
        end

        if (previous_win && rst_n)
            check(count - previous_count == ((previous_phi == previous_d) ? 1 : -1),
                  $sformatf("count steps %0d after phi %b and d %b", count - previous_count, previous_phi, previous_d));

        if (win) begin
            window_cycles++;
            check(busy, "busy low inside the window");
            check(phi == phase_sign(conversion_mode, phase),
                  $sformatf("phi %b at p = %0d in mode %0d", phi, phase, conversion_mode));
        end

        if (!win && previous_win && !window_aborted) begin
            check(phase == 0, $sformatf("window closes at p = %0d", phase));
            check(window_cycles == conversion_cycles,
                  $sformatf("window of %0d cycles, %0d expected", window_cycles, conversion_cycles));
            check(done && !busy, $sformatf("done %b and busy %b where the window closes", done, busy));
        end

        if (result_held)
            check(done && !busy && !win && count == result,
                  $sformatf("result not held: done %b busy %b win %b count %0d for %0d", done, busy, win, count,
                            result));

        previous_win = win;
        previous_phi = phi;
        previous_d = d;
        previous_count = count;
    end

    // sequence steps, 1 ns after the falling edge so that the checks above have run
    task automatic next_cycle;
        @(negedge clk);
        #1;
    endtask

    task automatic check_reset_state;
        check(!phi && !win && init && !sync && !busy && !done && count == 0,
              $sformatf("reset state phi %b win %b init %b sync %b busy %b done %b count %0d",
                        phi, win, init, sync, busy, done, count));
    endtask

    task automatic stop_clock;
        next_cycle();
        clock_on = 1'b0;
        next_cycle();
    endtask

    task automatic wake;
        en = 1'b1;
        rst_n = 1'b1;
        clock_on = 1'b1;
        realign = 1'b1;
    endtask

    task automatic sleep;
        stop_clock();
        rst_n = 1'b0;
        en = 1'b0;
        #1 check_reset_state();
        #(STOP_NS);
        check_reset_state();
    endtask

    task automatic wait_cycles(input int number);
        repeat (number) next_cycle();
    endtask

    task automatic set_stimulus(input real peak_a, input real phase_at_zero_deg, input real dc_a);
        amplitude = peak_a;
        phase_deg = phase_at_zero_deg;
        offset = dc_a;
    endtask

    // start is sampled on the edge where p becomes start_phase
    task automatic issue_start(input logic [1:0] start_mode, input logic [2:0] start_periods, input int start_phase);
        mode = start_mode;
        periods = start_periods;
        while (phase != (start_phase + 127) % 128)
            next_cycle();
        start = 1'b1;
        conversion_mode = start_mode;
        conversion_cycles = 128 << start_periods;
        start_cycle = cycle + 1;
        open_wait = start_phase == 0 ? 128 : 128 - start_phase;
        result_held = 1'b0;
        next_cycle();
        start = 1'b0;
        check(busy && !done && !win && count == 0,
              $sformatf("after start busy %b done %b win %b count %0d", busy, done, win, count));
    endtask

    function automatic real expected_count(input logic [1:0] selected, input int cycles);
        case (selected)
            MODE_REAL:    return cycles * 2.0 / PI * amplitude * $cos(phase_deg * PI / 180.0) / FULL_SCALE;
            MODE_IMAG:    return cycles * 2.0 / PI * amplitude * $sin(phase_deg * PI / 180.0) / FULL_SCALE;
            MODE_DC_HIGH: return cycles * offset / FULL_SCALE;
            default:      return -cycles * offset / FULL_SCALE;
        endcase
    endfunction

    task automatic finish_conversion;
        int limit;
        real expected;
        limit = open_wait + conversion_cycles + 4;
        while (!done && limit > 0) begin
            next_cycle();
            limit--;
        end
        check(done, "no done");
        if (!done)
            return;
        expected = expected_count(conversion_mode, conversion_cycles);
        check($abs(count - expected) <= COUNT_TOLERANCE,
              $sformatf("count %0d, %0.2f expected", count, expected));
        $display("case %s: count %0d, %0.2f expected", case_name, count, expected);
        result = count;
        result_held = 1'b1;
    endtask

    task automatic convert(input string name, input logic [1:0] conversion, input logic [2:0] log_periods,
                           input real peak_a, input real phase_at_zero_deg, input real dc_a, input int start_phase);
        begin_case(name);
        set_stimulus(peak_a, phase_at_zero_deg, dc_a);
        wait_cycles(10);
        issue_start(conversion, log_periods, start_phase);
        finish_conversion();
    endtask

    // sequence
    initial begin
        // asleep from time 0 with the clock stopped, as after power-up
        rst_n = 1'b0;
        #1 check_reset_state();
        #(STOP_NS);
        check_reset_state();
        wake();

        // every mode and every length, with the start on an ordinary edge
        convert("wake_real",        MODE_REAL,    3'd1, 30.0e-9,   0.0,   0.0,     11);
        convert("imag_phase0",      MODE_IMAG,    3'd1, 30.0e-9,   0.0,   0.0,     11);
        convert("real_n1_phase45",  MODE_REAL,    3'd0, 30.0e-9,  45.0,   0.0,     40);
        convert("imag_n4_phase120", MODE_IMAG,    3'd2, 25.0e-9, 120.0,   0.0,     70);
        convert("dc_high_n8",       MODE_DC_HIGH, 3'd3,  0.0,      0.0,  20.0e-9,  11);
        convert("dc_low_n16",       MODE_DC_LOW,  3'd4,  0.0,      0.0,  12.0e-9, 100);
        convert("real_n32_offset",  MODE_REAL,    3'd5, 20.0e-9, 200.0,  10.0e-9,  11);
        convert("imag_n64",         MODE_IMAG,    3'd6, 30.0e-9, -30.0,   0.0,     11);
        convert("real_n128",        MODE_REAL,    3'd7, 30.0e-9,  30.0,   0.0,     11);
        convert("dc_high_negative", MODE_DC_HIGH, 3'd0, 10.0e-9,   0.0, -25.0e-9,  11);
        convert("dc_low_negative",  MODE_DC_LOW,  3'd1, 10.0e-9,  90.0, -18.0e-9,  11);

        // starts where p becomes 0 and where it becomes 127
        convert("start_at_phase0",   MODE_REAL, 3'd1, 30.0e-9, 135.0, 0.0,   0);
        convert("start_at_phase127", MODE_IMAG, 3'd0, 30.0e-9, 150.0, 0.0, 127);

        // a start on the closing edge is dropped, and the result stays valid
        begin_case("start_at_close");
        set_stimulus(30.0e-9, 30.0, 0.0);
        wait_cycles(10);
        issue_start(MODE_REAL, 3'd0, 11);
        while (!(win && window_cycles == conversion_cycles))
            next_cycle();
        mode = MODE_IMAG;
        periods = 3'd2;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        check(done && !busy && !win, $sformatf("start on the closing edge gave done %b busy %b win %b",
                                                done, busy, win));
        finish_conversion();
        begin
            int opened;
            opened = windows_opened;
            wait_cycles(260);
            check(windows_opened == opened, "a window opened after a start on the closing edge");
        end

        // starts while busy, before and inside the window, with other settings on the inputs
        begin_case("start_while_busy");
        set_stimulus(30.0e-9, 60.0, 0.0);
        wait_cycles(10);
        issue_start(MODE_IMAG, 3'd1, 11);
        wait_cycles(20);
        mode = MODE_REAL;
        periods = 3'd7;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        check(busy && !win && count == 0, "start before the window changed the state");
        while (!(win && window_cycles == 100))
            next_cycle();
        mode = MODE_DC_HIGH;
        periods = 3'd0;
        start = 1'b1;
        next_cycle();
        start = 1'b0;
        check(busy && win, "start inside the window ended it");
        finish_conversion();

        // reset in the middle of a window, with the clock running, then a conversion after release
        begin_case("reset_mid_window");
        set_stimulus(30.0e-9, 0.0, 0.0);
        wait_cycles(10);
        issue_start(MODE_REAL, 3'd2, 11);
        while (!(win && window_cycles == 300))
            next_cycle();
        @(posedge clk);
        #200 rst_n = 1'b0;
        #1 check_reset_state();
        wait_cycles(10);
        check_reset_state();
        rst_n = 1'b1;
        realign = 1'b1;
        convert("after_reset", MODE_IMAG, 3'd1, 30.0e-9, 30.0, 0.0, 11);

        // clock stopped between conversions with the die enabled and out of reset
        begin_case("clock_stop");
        wait_cycles(5);
        stop_clock();
        #(STOP_NS);
        clock_on = 1'b1;
        realign = 1'b1;
        convert("after_clock_stop", MODE_REAL, 3'd1, 30.0e-9, 60.0, 0.0, 11);

        // sleep with the clock stopped, then a wake with the imaginary count first
        begin_case("sleep");
        wait_cycles(5);
        sleep();
        wake();
        convert("after_sleep", MODE_IMAG, 3'd1, 30.0e-9, 60.0, 0.0, 11);
        wait_cycles(10);

        report();
    end

endmodule
