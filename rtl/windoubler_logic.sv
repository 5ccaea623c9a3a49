// ------------------------------------------------------------------------------
// windoubler_logic.sv    Top of the PLL control logic
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

// The reference port keeps its name from the IP's port list, which is a keyword of
// SystemVerilog, so it is written as an escaped identifier.
module windoubler_logic (
    input  logic       \ref ,
    input  logic       rst_n,
    input  logic       fb,
    input  logic       dirty_ref,
    input  logic       dirty_fb,
    input  logic [4:0] fc_q,
    input  logic       dc_dec,
    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,
    output logic       clk_cfg,
    output logic       locked,
    output logic [4:0] band,
    output logic [4:0] band_n,
    output logic [4:0] trim,
    output logic [7:0] offset_i,
    output logic [7:0] offset_q,
    output logic       hold_i,
    output logic       hold_i_b,
    output logic       hold_q,
    output logic       hold_q_b,
    output logic       mode,
    output logic       mode_b,
    output logic       preset,
    output logic       pfd_rst,
    output logic [1:0] p,
    output logic       fc_en,
    output logic       fc_clr,
    output logic       dc_clk,
    output logic       dc_swap
);

    // ---------------------------------------------------------------- clock and reset
    logic       clk;
    logic [1:0] release_chain;
    logic       rst_sync_n;

    always_ff @(posedge \ref or negedge rst_n)
        if (!rst_n) clk <= 1'b0;
        else        clk <= ~clk;

    assign clk_cfg = clk;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) release_chain <= 2'b00;
        else        release_chain <= {release_chain[0], 1'b1};

    assign rst_sync_n = release_chain[1];

    // ---------------------------------------------------------------- reference watchdog
    logic heartbeat, starved, starved_sync;

    always_ff @(posedge clk or negedge rst_sync_n)
        if (!rst_sync_n) heartbeat <= 1'b0;
        else             heartbeat <= ~heartbeat;

    watchdog reference_watchdog (.fb, .rst_n, .heartbeat, .starved);

    synchroniser starved_sync_flops (.clk, .rst_n(rst_sync_n), .d(starved), .q(starved_sync));

    // ---------------------------------------------------------------- registers
    logic       restart, auto_relock, band_override, trim_override, offset_override;
    logic [7:0] offset_i_code, offset_q_code;
    logic [5:0] status;
    logic [2:0] state;
    logic       locked_flag, ready, band_error, trim_error, offset_error, ref_lost;
    logic       band_load, cal_load;
    logic [4:0] band_next;
    logic [7:0] cal_code;
    logic [1:0] cal_target;

    assign status = {ref_lost | starved, offset_error, trim_error, band_error,
                     ready & ~starved, locked_flag & ~starved};

    registers register_file (
        .clk, .rst_n(rst_sync_n),
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .status, .state,
        .band_load, .band_next,
        .trim_load(cal_load && cal_target == 2'd2), .trim_next(cal_code[4:0]),
        .offset_i_load(cal_load && cal_target == 2'd1),
        .offset_q_load(cal_load && cal_target == 2'd0),
        .offset_next(cal_code),
        .mode, .restart, .auto_relock, .band_override, .trim_override, .offset_override,
        .band, .trim, .offset_i(offset_i_code), .offset_q(offset_q_code), .p
    );

    assign mode_b = ~mode;
    assign band_n = ~band;

    // ---------------------------------------------------------------- sequencer
    logic band_start, band_done, band_failed;
    logic cal_start, cal_done, cal_failed;
    logic abort, preset_flop, pfd_rst_flop;

    sequencer control (
        .clk, .rst_n(rst_sync_n),
        .mode, .restart, .auto_relock, .band_override, .trim_override, .offset_override,
        .starved(starved_sync), .locked(locked_flag),
        .band_start, .band_done, .band_failed,
        .cal_start, .cal_target, .cal_done, .cal_failed,
        .abort,
        .state, .preset(preset_flop), .pfd_rst(pfd_rst_flop), .ready,
        .band_error, .trim_error, .offset_error, .ref_lost
    );

    // The watchdog acts on the outputs directly, because the logic clock has stopped.
    assign preset  = preset_flop  | starved;
    assign pfd_rst = pfd_rst_flop | starved;
    assign locked  = locked_flag  & ~starved;

    // ---------------------------------------------------------------- band search
    logic        measure_start, long_gate, measure_done;
    logic [11:0] count;

    band_search search (
        .clk, .rst_n(rst_sync_n), .start(band_start), .abort, .p, .band,
        .band_load, .band_next,
        .measure_start, .long_gate, .measure_done, .count,
        .done(band_done), .error(band_failed)
    );

    frequency_count counter (
        .clk, .rst_n(rst_sync_n), .start(measure_start), .abort, .long_gate, .fc_q,
        .fc_clr, .fc_en, .done(measure_done), .count
    );

    // ---------------------------------------------------------------- doubler calibrations
    logic       polarity;
    logic [7:0] code_now;

    always_comb
        case (cal_target)
            2'd0:    code_now = offset_q_code;
            2'd1:    code_now = offset_i_code;
            default: code_now = {3'b000, trim};
        endcase

    calibration_search calibration (
        .clk, .rst_n(rst_sync_n), .start(cal_start), .abort, .target(cal_target),
        .code_now, .dc_dec,
        .load(cal_load), .code_next(cal_code), .done(cal_done), .error(cal_failed),
        .hold_i, .hold_q, .polarity, .dc_swap, .dc_clk
    );

    // a held path takes its polarity on the top bit of its own offset code
    assign offset_i = hold_i ? {polarity, offset_i_code[6:0]} : offset_i_code;
    assign offset_q = hold_q ? {polarity, offset_q_code[6:0]} : offset_q_code;
    assign hold_i_b = ~hold_i;
    assign hold_q_b = ~hold_q;

    // ---------------------------------------------------------------- lock detector
    lock_detector lock_detect (
        .clk, .reference(\ref ), .rst_n(rst_sync_n), .enable(~pfd_rst_flop),
        .dirty_ref, .dirty_fb, .locked(locked_flag)
    );

endmodule
