// ------------------------------------------------------------------------------
// sequencer.sv    Start-up, calibration and relock sequence
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module sequencer #(
    parameter int BIAS_CLOCKS   = 128,
    parameter int SETTLE_CLOCKS = 768
) (
    input  logic       clk,
    input  logic       rst_n,

    input  logic       mode,
    input  logic       restart,
    input  logic       auto_relock,
    input  logic       band_override,
    input  logic       trim_override,
    input  logic       offset_override,
    input  logic       starved,
    input  logic       locked,

    output logic       band_start,
    input  logic       band_done,
    input  logic       band_failed,
    output logic       cal_start,
    output logic [1:0] cal_target,
    input  logic       cal_done,
    input  logic       cal_failed,
    output logic       abort,

    output logic [2:0] state,
    output logic       preset,
    output logic       pfd_rst,
    output logic       ready,
    output logic       band_error,
    output logic       trim_error,
    output logic       offset_error,
    output logic       ref_lost
);

    localparam logic [2:0] RESET  = 3'd0;
    localparam logic [2:0] BIAS   = 3'd1;
    localparam logic [2:0] BAND   = 3'd2;
    localparam logic [2:0] SETTLE = 3'd3;
    localparam logic [2:0] TRIM   = 3'd4;
    localparam logic [2:0] LOCK   = 3'd5;

    localparam logic [1:0] OFFSET_Q = 2'd0;
    localparam logic [1:0] OFFSET_I = 2'd1;
    localparam logic [1:0] TRIM_CAL = 2'd2;
    localparam logic [1:0] NONE     = 2'd3;

    logic [9:0] timer;
    logic       settled;
    logic       band_pending, cal_pending;
    logic       mode_last, locked_last;
    logic       loop_running, mode_rise, mode_fall, lock_lost;

    assign loop_running = state == SETTLE || state == TRIM || state == LOCK;
    assign mode_rise    = mode && !mode_last;
    assign mode_fall    = !mode && mode_last;
    assign lock_lost    = locked_last && !locked;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            state        <= RESET;
            timer        <= 10'd0;
            settled      <= 1'b0;
            band_pending <= 1'b0;
            cal_pending  <= 1'b0;
            mode_last    <= 1'b1;
            locked_last  <= 1'b0;
            band_start   <= 1'b0;
            cal_start    <= 1'b0;
            cal_target   <= NONE;
            abort        <= 1'b0;
            preset       <= 1'b1;
            pfd_rst      <= 1'b1;
            ready        <= 1'b0;
            band_error   <= 1'b0;
            trim_error   <= 1'b0;
            offset_error <= 1'b0;
            ref_lost     <= 1'b0;
        end else begin
            band_start  <= 1'b0;
            cal_start   <= 1'b0;
            abort       <= 1'b0;
            mode_last   <= mode;
            locked_last <= locked;
            timer       <= timer + 10'd1;
            ready       <= state == LOCK && locked;

            // ---------------------------------------------------------------- interruptions
            if (restart) begin
                state        <= RESET;
                band_pending <= 1'b0;
                cal_pending  <= 1'b0;
                abort        <= 1'b1;
                cal_target   <= NONE;
                preset       <= 1'b1;
                pfd_rst      <= 1'b1;
                ready        <= 1'b0;
                band_error   <= 1'b0;
                trim_error   <= 1'b0;
                offset_error <= 1'b0;
                ref_lost     <= 1'b0;

            // The reference has just come back. The watchdog's flag takes a few clocks to
            // clear, and the band search starts once it has.
            end else if (starved) begin
                state        <= BAND;
                band_pending <= 1'b1;
                cal_pending  <= 1'b0;
                abort        <= 1'b1;
                cal_target   <= NONE;
                preset       <= 1'b1;
                pfd_rst      <= 1'b1;
                ready        <= 1'b0;
                ref_lost     <= 1'b1;

            end else if (lock_lost && auto_relock && loop_running) begin
                state        <= BAND;
                band_pending <= 1'b1;
                cal_pending  <= 1'b0;
                abort        <= 1'b1;
                cal_target   <= NONE;
                preset       <= 1'b1;
                pfd_rst      <= 1'b1;
                ready        <= 1'b0;

            // Doubled mode reruns the doubler calibrations with the loop left running.
            end else if (mode_rise && loop_running) begin
                state        <= SETTLE;
                abort        <= 1'b1;
                ready        <= 1'b0;
                offset_error <= 1'b0;
                cal_target   <= offset_override ? NONE : OFFSET_Q;
                cal_pending  <= !offset_override;

            end else if (mode_fall && loop_running) begin
                abort       <= 1'b1;
                cal_target  <= NONE;
                cal_pending <= 1'b0;
                if (state == TRIM) state <= LOCK;

            // ---------------------------------------------------------------- sequence
            end else begin
                case (state)
                    RESET: begin
                        state <= BIAS;
                        timer <= 10'd0;
                    end

                    BIAS:
                        if (timer == 10'(BIAS_CLOCKS - 1)) begin
                            state        <= BAND;
                            band_pending <= 1'b1;
                        end

                    BAND:
                        if (band_pending) begin
                            band_pending <= 1'b0;
                            band_start   <= !band_override;
                            band_error   <= 1'b0;
                            if (band_override) state <= SETTLE;
                        end else if (band_done) begin
                            state      <= SETTLE;
                            band_error <= band_failed;
                        end

                    SETTLE:
                        if (preset) begin
                            preset       <= 1'b0;
                            pfd_rst      <= 1'b0;
                            timer        <= 10'd0;
                            settled      <= 1'b0;
                            offset_error <= 1'b0;
                            cal_target   <= (mode && !offset_override) ? OFFSET_Q : NONE;
                            cal_pending  <= mode && !offset_override;
                        end else begin
                            if (timer == 10'(SETTLE_CLOCKS - 1)) settled <= 1'b1;

                            if (cal_pending) begin
                                cal_pending <= 1'b0;
                                cal_start   <= 1'b1;
                            end else if (cal_done) begin
                                offset_error <= offset_error || cal_failed;
                                cal_target   <= cal_target == OFFSET_Q ? OFFSET_I : NONE;
                                cal_pending  <= cal_target == OFFSET_Q;
                            end else if (settled && cal_target == NONE) begin
                                if (mode && !trim_override) begin
                                    state       <= TRIM;
                                    cal_target  <= TRIM_CAL;
                                    cal_pending <= 1'b1;
                                    trim_error  <= 1'b0;
                                end else begin
                                    state <= LOCK;
                                end
                            end
                        end

                    TRIM:
                        if (cal_pending) begin
                            cal_pending <= 1'b0;
                            cal_start   <= 1'b1;
                        end else if (cal_done) begin
                            state      <= LOCK;
                            trim_error <= cal_failed;
                            cal_target <= NONE;
                        end

                    LOCK: ;

                    default: state <= RESET;
                endcase
            end
        end

endmodule
