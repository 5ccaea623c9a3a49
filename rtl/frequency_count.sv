// ------------------------------------------------------------------------------
// frequency_count.sv    Gated count of the 1.25 GHz divider node
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module frequency_count #(
    parameter int SHORT_GATE = 64,
    parameter int LONG_GATE  = 256
) (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic        long_gate,
    input  logic [4:0]  fc_q,
    output logic        fc_clr,
    output logic        fc_en,
    output logic        done,
    output logic [11:0] count
);

    typedef enum logic [2:0] {IDLE, CLEAR, GAP, GATE, SETTLE, READ} phase_t;

    phase_t     phase;
    logic [8:0] timer;
    logic [6:0] falls;
    logic       top_bit, top_bit_last, top_fall;

    // ---------------------------------------------------------------- top bit edges
    synchroniser top_sync (.clk, .rst_n, .d(fc_q[4]), .q(top_bit));

    assign top_fall = top_bit_last & ~top_bit;

    // ---------------------------------------------------------------- result
    // The prescaler is read without a synchroniser, because it has been stopped for four
    // clocks by then, and the fall counter has taken the last edge of the top bit.
    assign done  = phase == READ;
    assign count = {falls, fc_q};

    // ---------------------------------------------------------------- gate
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            phase        <= IDLE;
            timer        <= 9'd0;
            falls        <= 7'd0;
            top_bit_last <= 1'b0;
            fc_clr       <= 1'b0;
            fc_en        <= 1'b0;
        end else begin
            top_bit_last <= top_bit;
            timer        <= timer + 9'd1;

            if (abort) begin
                phase  <= IDLE;
                fc_clr <= 1'b0;
                fc_en  <= 1'b0;
            end else begin
                case (phase)
                    IDLE:
                        if (start) begin
                            phase  <= CLEAR;
                            timer  <= 9'd0;
                            fc_clr <= 1'b1;
                        end

                    CLEAR:
                        if (timer == 9'd1) begin
                            phase  <= GAP;
                            fc_clr <= 1'b0;
                        end

                    GAP: begin
                        phase <= GATE;
                        timer <= 9'd0;
                        falls <= 7'd0;
                        fc_en <= 1'b1;
                    end

                    GATE: begin
                        if (top_fall) falls <= falls + 7'd1;
                        if (timer == (long_gate ? 9'(LONG_GATE - 1) : 9'(SHORT_GATE - 1))) begin
                            phase <= SETTLE;
                            timer <= 9'd0;
                            fc_en <= 1'b0;
                        end
                    end

                    SETTLE: begin
                        if (top_fall) falls <= falls + 7'd1;
                        if (timer == 9'd3) phase <= READ;
                    end

                    READ: phase <= IDLE;

                    default: phase <= IDLE;
                endcase
            end
        end

endmodule
