// ------------------------------------------------------------------------------
// registers.sv    Register map of the logic
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module registers (
    input  logic       clk,
    input  logic       rst_n,

    input  logic [3:0] reg_addr,
    input  logic [7:0] reg_wdata,
    input  logic       reg_we,
    output logic [7:0] reg_rdata,

    input  logic [5:0] status,
    input  logic [2:0] state,

    input  logic       band_load,
    input  logic [4:0] band_next,
    input  logic       trim_load,
    input  logic [4:0] trim_next,
    input  logic       offset_i_load,
    input  logic       offset_q_load,
    input  logic [7:0] offset_next,

    output logic       mode,
    output logic       restart,
    output logic       auto_relock,
    output logic       band_override,
    output logic       trim_override,
    output logic       offset_override,
    output logic [4:0] band,
    output logic [4:0] trim,
    output logic [7:0] offset_i,
    output logic [7:0] offset_q,
    output logic [1:0] p
);

    localparam logic [3:0] CTRL     = 4'h0;
    localparam logic [3:0] BAND     = 4'h1;
    localparam logic [3:0] TRIM     = 4'h2;
    localparam logic [3:0] OFFSET_I = 4'h3;
    localparam logic [3:0] MMD      = 4'h4;
    localparam logic [3:0] STATUS   = 4'h5;
    localparam logic [3:0] OFFSET_Q = 4'h6;
    localparam logic [3:0] STATE    = 4'h7;

    logic write_ctrl, write_band, write_trim, write_offset_i, write_offset_q, write_mmd;

    assign write_ctrl     = reg_we && reg_addr == CTRL;
    assign write_band     = reg_we && reg_addr == BAND;
    assign write_trim     = reg_we && reg_addr == TRIM;
    assign write_offset_i = reg_we && reg_addr == OFFSET_I;
    assign write_offset_q = reg_we && reg_addr == OFFSET_Q;
    assign write_mmd      = reg_we && reg_addr == MMD;

    // ---------------------------------------------------------------- writes
    // A search or calibration in progress owns its code, so its load wins over a port write.
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            mode            <= 1'b1;
            restart         <= 1'b0;
            auto_relock     <= 1'b1;
            band_override   <= 1'b0;
            trim_override   <= 1'b0;
            offset_override <= 1'b0;
            band            <= 5'd16;
            trim            <= 5'd16;
            offset_i        <= 8'd128;
            offset_q        <= 8'd128;
            p               <= 2'd1;
        end else begin
            restart <= write_ctrl && reg_wdata[1];

            if (write_ctrl) begin
                mode            <= reg_wdata[0];
                auto_relock     <= reg_wdata[2];
                band_override   <= reg_wdata[3];
                trim_override   <= reg_wdata[4];
                offset_override <= reg_wdata[5];
            end

            if (band_load)           band <= band_next;
            else if (write_band)     band <= reg_wdata[4:0];

            if (trim_load)           trim <= trim_next;
            else if (write_trim)     trim <= reg_wdata[4:0];

            if (offset_i_load)       offset_i <= offset_next;
            else if (write_offset_i) offset_i <= reg_wdata;

            if (offset_q_load)       offset_q <= offset_next;
            else if (write_offset_q) offset_q <= reg_wdata;

            if (write_mmd)           p <= reg_wdata[1:0];
        end

    // ---------------------------------------------------------------- reads
    always_comb
        case (reg_addr)
            CTRL:     reg_rdata = {2'b00, offset_override, trim_override, band_override,
                                   auto_relock, 1'b0, mode};
            BAND:     reg_rdata = {3'b000, band};
            TRIM:     reg_rdata = {3'b000, trim};
            OFFSET_I: reg_rdata = offset_i;
            MMD:      reg_rdata = {6'b000000, p};
            STATUS:   reg_rdata = {2'b00, status};
            OFFSET_Q: reg_rdata = offset_q;
            STATE:    reg_rdata = {5'b00000, state};
            default:  reg_rdata = 8'h00;
        endcase

endmodule
