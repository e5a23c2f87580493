`timescale 1ns / 1ps

module riclock_logic (
    input  logic               clk,
    input  logic               rst_n,
    input  logic               start,
    input  logic        [1:0]  mode,
    input  logic        [2:0]  periods,
    input  logic               d,
    output logic               phi,
    output logic               win,
    output logic               init,
    output logic               sync,
    output logic               busy,
    output logic               done,
    output logic signed [15:0] count
);

    localparam logic [1:0] MODE_REAL = 2'd0;
    localparam logic [1:0] MODE_IMAG = 2'd1;
    localparam logic [1:0] MODE_DC_HIGH = 2'd2;

    logic [6:0]  phase;
    logic [6:0]  phase_next;
    logic [1:0]  mode_held;
    logic [2:0]  periods_held;
    logic [7:0]  periods_left;
    logic        armed;
    logic        d_sampled;
    logic        window_opens;
    logic        window_closes;
    logic        clear;
    logic        up;
    logic        carry;
    logic [3:0]  count_low;
    logic [11:0] count_high;
    logic        control_clk;
    logic        count_low_clk;
    logic        count_high_clk;

    assign phase_next = phase + 7'd1;

    function automatic logic phase_sign(input logic [1:0] m, input logic [6:0] p);
        case (m)
            MODE_REAL:    phase_sign = p < 7'd64;
            MODE_IMAG:    phase_sign = p < 7'd32 || p >= 7'd96;
            MODE_DC_HIGH: phase_sign = 1'b1;
            default:      phase_sign = 1'b0;
        endcase
    endfunction

    // reset parks the counter at 127, so the first edge after release gives phase 0 and a rising sync
    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            phase <= 7'd127;
            sync  <= 1'b0;
            phi   <= 1'b0;
            init  <= 1'b1;
        end else begin
            phase <= phase_next;
            sync  <= phase_next == 7'd0;
            phi   <= phase_sign(busy ? mode_held : mode, phase_next);
            if (phase_next == 7'd64)
                init <= 1'b0;
        end
    end

    // the quantizer settles just after the rising edge, so take it half a cycle later
    always_ff @(negedge clk or negedge rst_n) begin
        if (!rst_n)
            d_sampled <= 1'b0;
        else
            d_sampled <= d;
    end

    // conversion window
    assign clear         = start && !busy;
    assign window_opens  = armed && !win && phase_next == 7'd0;
    assign window_closes = win && phase_next == 7'd0 && periods_left == 8'd1;

    // clock gates
    // The control registers change only at a start and at period boundaries, and the count's top twelve bits
    // only on a carry or borrow out of its low four, so each group takes its clock only then. The gated
    // clocks carry most of the flip-flops, whose clock pins were three quarters of the logic's power.
    riclock_clock_gate control_gate (
        .clk       (clk),
        .enable    (clear || window_opens || (win && phase_next == 7'd0)),
        .gated_clk (control_clk)
    );

    riclock_clock_gate count_low_gate (
        .clk       (clk),
        .enable    (clear || win),
        .gated_clk (count_low_clk)
    );

    riclock_clock_gate count_high_gate (
        .clk       (clk),
        .enable    (clear || (win && carry)),
        .gated_clk (count_high_clk)
    );

    always_ff @(posedge control_clk or negedge rst_n) begin
        if (!rst_n) begin
            armed        <= 1'b0;
            win          <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            mode_held    <= MODE_REAL;
            periods_held <= 3'd0;
            periods_left <= 8'd0;
        end else if (clear) begin
            armed        <= 1'b1;
            busy         <= 1'b1;
            done         <= 1'b0;
            mode_held    <= mode;
            periods_held <= periods;
        end else if (window_opens) begin
            armed        <= 1'b0;
            win          <= 1'b1;
            periods_left <= 8'd1 << periods_held;
        end else if (win && phase_next == 7'd0) begin
            periods_left <= periods_left - 8'd1;
            if (window_closes) begin
                win  <= 1'b0;
                busy <= 1'b0;
                done <= 1'b1;
            end
        end
    end

    // count, up when d agrees with phi
    assign up    = phi ~^ d_sampled;
    assign carry = up ? count_low == 4'hf : count_low == 4'h0;
    assign count = {count_high, count_low};

    always_ff @(posedge count_low_clk or negedge rst_n) begin
        if (!rst_n)
            count_low <= 4'd0;
        else if (clear)
            count_low <= 4'd0;
        else
            count_low <= up ? count_low + 4'd1 : count_low - 4'd1;
    end

    always_ff @(posedge count_high_clk or negedge rst_n) begin
        if (!rst_n)
            count_high <= 12'd0;
        else if (clear)
            count_high <= 12'd0;
        else
            count_high <= up ? count_high + 12'd1 : count_high - 12'd1;
    end

endmodule

// Latch-based clock gate: the enable is taken while clk is low, so the gated clock has no glitch.
// Synthesis maps it to the library's integrated clock gate through the flow's OPENROAD_CLKGATE cell.
module riclock_clock_gate (
    input  logic clk,
    input  logic enable,
    output logic gated_clk
);

`ifdef SYNTHESIS
    OPENROAD_CLKGATE gate (
        .CK  (clk),
        .E   (enable),
        .GCK (gated_clk)
    );
`else
    logic enable_latched;

    always_latch begin
        if (!clk)
            enable_latched = enable;
    end

    assign gated_clk = clk && enable_latched;
`endif

endmodule
