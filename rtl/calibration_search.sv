// ------------------------------------------------------------------------------
// calibration_search.sv    Two-pass doubler calibration on the duty comparator
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

// The offset limit holds 4 sigma of each part of the offset after the XOR added with one sign,
// at the finest offset step; the trim limit holds 4 sigma of the comparator. Both are in codes
// at the smallest CML swing.
module calibration_search #(
    parameter int SETTLE_CLOCKS = 16,
    parameter int DECIDE_CLOCKS = 2,
    parameter int READ_CLOCKS   = 3,
    parameter int OFFSET_LIMIT  = 230,
    parameter int TRIM_LIMIT    = 17
) (
    input  logic       clk,
    input  logic       rst_n,
    input  logic       start,
    input  logic       abort,
    input  logic [1:0] target,
    input  logic [7:0] code_now,
    input  logic       dc_dec,
    output logic       load,
    output logic [7:0] code_next,
    output logic       done,
    output logic       error,
    output logic       hold_i,
    output logic       hold_q,
    output logic       polarity,
    output logic       dc_swap,
    output logic       dc_clk
);

    localparam logic [1:0] OFFSET_Q = 2'd0;
    localparam logic [1:0] OFFSET_I = 2'd1;
    localparam logic [1:0] TRIM     = 2'd2;

    typedef enum logic [1:0] {IDLE, SETTLE, DECIDE, READ} phase_t;

    phase_t     phase;
    logic [4:0] timer;
    logic [7:0] trial_bit;
    logic [7:0] first_code;
    logic       second_pass;
    logic       trim;
    logic       decision;

    synchroniser decision_sync (.clk, .rst_n, .d(dc_dec), .q(decision));

    // ---------------------------------------------------------------- code ranges
    logic [7:0] top_bit, mid_code, last_code;
    logic [7:0] pass_limit;

    assign trim       = target == TRIM;
    assign top_bit    = trim ? 8'b00010000 : 8'b10000000;
    assign mid_code   = top_bit;
    assign last_code  = trim ? 8'd31 : 8'd255;
    assign pass_limit = trim ? 8'(TRIM_LIMIT) : 8'(OFFSET_LIMIT);

    // ---------------------------------------------------------------- decision
    // A higher offset code at held polarity 1 lowers the XOR average, and a higher trim
    // code raises it. The second pass reverses the sign of the path under test (held
    // polarity 0) or swaps the comparator inputs (trim), so its decision is read inverted.
    logic       keep;
    logic [7:0] pass_code;

    assign keep      = decision ^ second_pass ^ trim;
    assign pass_code = keep ? code_now : (code_now & ~trial_bit);

    // ---------------------------------------------------------------- pass result
    logic [8:0] code_sum;
    logic [7:0] spread;
    logic       on_rail, failed;

    assign code_sum = {1'b0, first_code} + {1'b0, pass_code} + 9'd1;
    assign spread   = (first_code > pass_code) ? first_code - pass_code : pass_code - first_code;
    assign on_rail  = first_code == 8'd0 || first_code == last_code
                   || pass_code == 8'd0  || pass_code == last_code;
    assign failed   = on_rail || spread > pass_limit;

    // ---------------------------------------------------------------- next code
    logic read_now;

    assign read_now = phase == READ && timer == 5'(READ_CLOCKS - 1);
    assign load     = !abort && ((phase == IDLE && start) || read_now);

    assign code_next = (phase == IDLE)      ? top_bit
                     : !trial_bit[0]        ? pass_code | (trial_bit >> 1)
                     : !second_pass         ? top_bit
                     : failed               ? mid_code
                     :                        code_sum[8:1];

    // ---------------------------------------------------------------- sequence
    // A new code stands for 16 clocks (128 ns) before the comparator clock falls. The
    // average has poles of about 6 and 11 ns at slow, which leave about 5 uV of a 250 mV
    // step (the held level at a polarity change) against 0.26 mV for one offset code.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase       <= IDLE;
            timer       <= 5'd0;
            trial_bit   <= 8'd0;
            first_code  <= 8'd0;
            second_pass <= 1'b0;
            done        <= 1'b0;
            error       <= 1'b0;
            hold_i      <= 1'b0;
            hold_q      <= 1'b0;
            polarity    <= 1'b1;
            dc_swap     <= 1'b0;
            dc_clk      <= 1'b1;
        end else begin
            done  <= 1'b0;
            timer <= timer + 5'd1;

            if (abort) begin
                phase    <= IDLE;
                hold_i   <= 1'b0;
                hold_q   <= 1'b0;
                polarity <= 1'b1;
                dc_swap  <= 1'b0;
                dc_clk   <= 1'b1;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase       <= SETTLE;
                            timer       <= 5'd0;
                            error       <= 1'b0;
                            second_pass <= 1'b0;
                            trial_bit   <= top_bit;
                            hold_i      <= target == OFFSET_Q;
                            hold_q      <= target == OFFSET_I;
                            polarity    <= 1'b1;
                            dc_swap     <= 1'b0;
                        end

                    SETTLE:
                        if (timer == 5'(SETTLE_CLOCKS - 1)) begin
                            phase  <= DECIDE;
                            timer  <= 5'd0;
                            dc_clk <= 1'b0;
                        end

                    // the comparator decides while its clock is low and holds the result
                    DECIDE:
                        if (timer == 5'(DECIDE_CLOCKS - 1)) begin
                            phase  <= READ;
                            timer  <= 5'd0;
                            dc_clk <= 1'b1;
                        end

                    READ:
                        if (read_now) begin
                            phase <= SETTLE;
                            timer <= 5'd0;
                            if (!trial_bit[0]) begin
                                trial_bit <= trial_bit >> 1;
                            end else if (!second_pass) begin
                                first_code  <= pass_code;
                                second_pass <= 1'b1;
                                trial_bit   <= top_bit;
                                polarity    <= 1'b0;
                                dc_swap     <= trim;
                            end else begin
                                phase     <= IDLE;
                                done      <= 1'b1;
                                error     <= failed;
                                hold_i    <= 1'b0;
                                hold_q    <= 1'b0;
                                polarity  <= 1'b1;
                                dc_swap   <= 1'b0;
                            end
                        end

                    default: phase <= IDLE;
                endcase
            end
        end

endmodule
