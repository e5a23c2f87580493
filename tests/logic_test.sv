`timescale 1ns / 1ps

module logic_test;

    logic clk = 1'b0;
    logic rst_n = 1'b0;
    logic start = 1'b0;
    logic [1:0] mode = 2'd0;
    logic [2:0] periods = 3'd0;
    logic d = 1'b0;
    logic phi, win, init, sync, busy, done;
    logic signed [15:0] count;
    int failures = 0;
    int window_cycles;
    typedef enum {ONE, PHI, INVERSE} pattern_t;
    pattern_t source = ONE;

    riclock_logic dut (.*);

    always #390.625 clk = ~clk;

    // quantizer stand-in, settles just after the rising edge
    always @(posedge clk) begin
        #5;
        case (source)
            ONE:     d <= 1'b1;
            PHI:     d <= phi;
            default: d <= ~phi;
        endcase
    end

    always @(posedge clk) if (win) window_cycles++;

    task automatic check(input bit condition, input string what);
        if (!condition) begin
            failures++;
            $display("FAIL at %0t: %s", $time, what);
        end
    endtask

    task automatic convert(input logic [1:0] conversion_mode, input logic [2:0] conversion_periods,
                           input pattern_t pattern, input int expected);
        @(negedge clk);
        mode = conversion_mode;
        periods = conversion_periods;
        source = pattern;
        start = 1'b1;
        @(negedge clk);
        start = 1'b0;
        check(busy, "busy after start");
        window_cycles = 0;
        @(posedge done);
        #1;
        check(window_cycles == 128 * (1 << conversion_periods),
              $sformatf("window of %0d cycles for N = %0d", window_cycles, 1 << conversion_periods));
        check(count == expected, $sformatf("count %0d, expected %0d", count, expected));
        check(!busy, "busy cleared at done");
    endtask

    initial begin
        #2000;
        check(!$isunknown({phi, win, init, sync, busy, done, count}), "outputs known in reset");
        check(!sync && init && !win && !busy && !done && count == 0, "reset values");
        @(negedge clk);
        rst_n = 1'b1;
        @(posedge clk);
        #1;
        check(sync, "sync rises on the first edge after reset");
        @(posedge clk);
        #1;
        check(!sync, "sync lasts one cycle");
        repeat (62) @(posedge clk);
        #1;
        check(init, "init held through p = 63");
        @(posedge clk);
        #1;
        check(!init, "init falls where p becomes 64");

        convert(2'd2, 3'd0, ONE, 128);
        convert(2'd0, 3'd1, PHI, 256);
        convert(2'd0, 3'd0, INVERSE, -128);
        convert(2'd1, 3'd0, PHI, 128);
        convert(2'd3, 3'd0, ONE, -128);

        // imaginary phase edges at p = 32 and 96
        @(negedge clk);
        mode = 2'd1;
        @(posedge sync);
        repeat (31) @(posedge clk);
        #1;
        check(phi, "imaginary phi high through p = 31");
        @(posedge clk);
        #1;
        check(!phi, "imaginary phi low from p = 32");
        repeat (64) @(posedge clk);
        #1;
        check(phi, "imaginary phi high from p = 96");

        $display("logic_failures = %0d", failures);
        if (failures != 0)
            $fatal(1, "logic test failed");
        $finish;
    end

endmodule
