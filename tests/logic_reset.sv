`timescale 1ns / 1ps

module logic_reset;

    localparam real PERIOD_NS = 781.25;
    localparam int  RUN_CYCLES = 600;

    // one core with the clock running through reset, one with it stopped as in sleep
    logic               clk_running = 1'b0;
    logic               clk_stopped = 1'b0;
    logic               rst_running;
    logic               rst_stopped;
    logic               start = 1'b0;
    logic        [1:0]  mode = 2'd0;
    logic        [2:0]  periods = 3'd0;
    logic               d = 1'b0;
    logic        [21:0] outputs_running;
    logic        [21:0] outputs_stopped;

    riclock_logic running (
        .clk(clk_running), .rst_n(rst_running), .start, .mode, .periods, .d,
        .phi(outputs_running[21]), .win(outputs_running[20]), .init(outputs_running[19]),
        .sync(outputs_running[18]), .busy(outputs_running[17]), .done(outputs_running[16]),
        .count(outputs_running[15:0])
    );

    riclock_logic stopped (
        .clk(clk_stopped), .rst_n(rst_stopped), .start, .mode, .periods, .d,
        .phi(outputs_stopped[21]), .win(outputs_stopped[20]), .init(outputs_stopped[19]),
        .sync(outputs_stopped[18]), .busy(outputs_stopped[17]), .done(outputs_stopped[16]),
        .count(outputs_stopped[15:0])
    );

    int unknown_outputs = 0;
    int reset_checks = 0;

    task automatic check_known(input string core, input logic [21:0] outputs);
        int unknown;
        unknown = 0;
        foreach (outputs[bit_index])
            if ($isunknown(outputs[bit_index]))
                unknown++;
        reset_checks++;
        unknown_outputs += unknown;
        if (unknown != 0)
            $display("UNKNOWN %s at %0.3f ns: phi %b win %b init %b sync %b busy %b done %b count %b", core,
                     $realtime, outputs[21], outputs[20], outputs[19], outputs[18], outputs[17], outputs[16],
                     outputs[15:0]);
    endtask

    // Inputs change 5 ns after each rising edge of the running clock, as a quantizer and a host
    // would, and keep changing through reset so that reset alone must hold the outputs.
    int seed = 11;

    always @(posedge clk_running) begin
        #5;
        d = $random(seed) & 1;
        mode = $random(seed) & 3;
        periods = ($random(seed) & 7) == 0 ? 3'd1 : 3'd0;
        start = ($random(seed) % 40) == 0;
    end

    always begin
        #(PERIOD_NS / 2) clk_running = ~clk_running;
    end

    // reset held from time 0, both cores
    initial begin
        rst_running = 1'b0;
        rst_stopped = 1'b0;
    end

    // running clock: reset, release, then reset again inside a conversion
    task automatic running_cycles(input int cycles);
        repeat (cycles) begin
            @(negedge clk_running);
            check_known("running", outputs_running);
        end
    endtask

    task automatic run_running;
        int wait_limit;
        #1 check_known("running", outputs_running);
        running_cycles(20);
        rst_running = 1'b1;
        running_cycles(RUN_CYCLES);
        wait_limit = 300;
        while (outputs_running[20] !== 1'b1 && wait_limit > 0) begin
            @(negedge clk_running);
            check_known("running", outputs_running);
            wait_limit--;
        end
        repeat (30) @(negedge clk_running);
        #200 rst_running = 1'b0;
        #1 check_known("running", outputs_running);
        running_cycles(5);
        rst_running = 1'b1;
        running_cycles(RUN_CYCLES);
    endtask

    // stopped clock: asleep for 37.3 us, then clock and release together
    task automatic run_stopped;
        #1 check_known("stopped", outputs_stopped);
        repeat (373) begin
            #100;
            check_known("stopped", outputs_stopped);
        end
        rst_stopped = 1'b1;
        fork
            forever #(PERIOD_NS / 2) clk_stopped = ~clk_stopped;
        join_none
        repeat (RUN_CYCLES) begin
            @(negedge clk_stopped);
            check_known("stopped", outputs_stopped);
        end
    endtask

    initial begin
        fork
            run_running();
            run_stopped();
        join
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_checks = %0d", reset_checks);
        $finish;
    end

endmodule
