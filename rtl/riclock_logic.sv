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
    assign window_opens  = armed && !win && phase_next == 7'd0;
    assign window_closes = win && phase_next == 7'd0 && periods_left == 8'd1;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) begin
            armed        <= 1'b0;
            win          <= 1'b0;
            busy         <= 1'b0;
            done         <= 1'b0;
            mode_held    <= MODE_REAL;
            periods_held <= 3'd0;
            periods_left <= 8'd0;
            count        <= 16'sd0;
        end else begin
            if (win)
                count <= (phi ~^ d_sampled) ? count + 16'sd1 : count - 16'sd1;

            if (start && !busy) begin
                armed        <= 1'b1;
                busy         <= 1'b1;
                done         <= 1'b0;
                mode_held    <= mode;
                periods_held <= periods;
                count        <= 16'sd0;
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
    end

endmodule
