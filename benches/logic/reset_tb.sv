// ------------------------------------------------------------------------------
// reset_tb.sv    Unknown outputs of the logic around reset
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module reset_tb;

    localparam int REF_HALF  = 2000;
    localparam int FB_HALF   = 2000;
    localparam int FAST_HALF = 400;
    localparam int CHECKS    = 5;

    // ---------------------------------------------------------------- stimulus
    logic       ref_clock = 1'b0;
    logic       fb        = 1'b0;
    logic       fast      = 1'b0;
    logic       ref_run   = 1'b0;
    logic       fb_run    = 1'b0;
    logic       rst_n;
    logic       dirty_ref = 1'b0;
    logic       dirty_fb  = 1'b0;
    logic       dc_dec    = 1'b0;
    logic [3:0] reg_addr  = 4'h0;
    logic [7:0] reg_wdata = 8'h00;
    logic       reg_we    = 1'b0;
    logic [4:0] fc_q      = 5'd0;

    logic [7:0] reg_rdata;
    logic       clk_cfg, locked;
    logic [4:0] band, band_n, trim;
    logic [7:0] offset_i, offset_q;
    logic       hold_i, hold_i_b, hold_q, hold_q_b;
    logic       mode, mode_b, preset, pfd_rst;
    logic [1:0] p;
    logic       fc_en, fc_clr, dc_clk, dc_swap;

    always #(REF_HALF)  if (ref_run) ref_clock = ~ref_clock;
    always #(FB_HALF)   if (fb_run)  fb        = ~fb;
    always #(FAST_HALF) fast = ~fast;

    // prescaler stand-in on the 1.25 GHz node
    always @(posedge fast or posedge fc_clr)
        if (fc_clr)     fc_q <= 5'd0;
        else if (fc_en) fc_q <= fc_q + 5'd1;

    // comparator stand-in, one pseudo-random decision a falling clock
    logic [7:0] lfsr = 8'h5a;

    always @(negedge dc_clk) begin
        lfsr   <= {lfsr[6:0], lfsr[7] ^ lfsr[5] ^ lfsr[4] ^ lfsr[3]};
        dc_dec <= lfsr[0];
    end

    windoubler_logic dut (
        .\ref (ref_clock), .rst_n, .fb, .dirty_ref, .dirty_fb, .fc_q, .dc_dec,
        .reg_addr, .reg_wdata, .reg_we, .reg_rdata,
        .clk_cfg, .locked, .band, .band_n, .trim, .offset_i, .offset_q,
        .hold_i, .hold_i_b, .hold_q, .hold_q_b, .mode, .mode_b, .preset, .pfd_rst,
        .p, .fc_en, .fc_clr, .dc_clk, .dc_swap
    );

    // ---------------------------------------------------------------- checks
    int unknown_bits = 0;
    int checks       = 0;

    task automatic check_bits(input string moment, input string name,
                              input logic [7:0] value, input int width);
        for (int i = 0; i < width; i++)
            if (value[i] !== 1'b0 && value[i] !== 1'b1) begin
                $display("unknown %s %s[%0d] = %b", moment, name, i, value[i]);
                unknown_bits++;
            end
    endtask

    // reg_rdata is read at every address, because it is decoded from reg_addr
    task automatic check_outputs(input string moment);
        logic [3:0] saved_addr;

        check_bits(moment, "clk_cfg",  clk_cfg,  1);
        check_bits(moment, "locked",   locked,   1);
        check_bits(moment, "band",     band,     5);
        check_bits(moment, "band_n",   band_n,   5);
        check_bits(moment, "trim",     trim,     5);
        check_bits(moment, "offset_i", offset_i, 8);
        check_bits(moment, "offset_q", offset_q, 8);
        check_bits(moment, "hold_i",   hold_i,   1);
        check_bits(moment, "hold_i_b", hold_i_b, 1);
        check_bits(moment, "hold_q",   hold_q,   1);
        check_bits(moment, "hold_q_b", hold_q_b, 1);
        check_bits(moment, "mode",     mode,     1);
        check_bits(moment, "mode_b",   mode_b,   1);
        check_bits(moment, "preset",   preset,   1);
        check_bits(moment, "pfd_rst",  pfd_rst,  1);
        check_bits(moment, "p",        p,        2);
        check_bits(moment, "fc_en",    fc_en,    1);
        check_bits(moment, "fc_clr",   fc_clr,   1);
        check_bits(moment, "dc_clk",   dc_clk,   1);
        check_bits(moment, "dc_swap",  dc_swap,  1);

        saved_addr = reg_addr;
        for (int address = 0; address < 16; address++) begin
            reg_addr = 4'(address);
            #1;
            check_bits(moment, $sformatf("reg_rdata@%0d", address), reg_rdata, 8);
        end
        reg_addr = saved_addr;
        checks++;
    endtask

    // ---------------------------------------------------------------- sequence
    // Reset is asserted as an edge at time zero, as at power-up.
    initial begin
        rst_n = 1'b0;
        #50_000;
        check_outputs("reset_no_reference");

        // released with the reference stopped, feedback running into the watchdog
        rst_n  = 1'b1;
        fb_run = 1'b1;
        #500_000;
        check_outputs("released_no_reference");

        ref_run = 1'b1;
        #3_000_000;
        check_outputs("running");

        // second reset in the band search
        #7;
        rst_n = 1'b0;
        #20_000;
        check_outputs("second_reset");
        rst_n = 1'b1;
        #2_000_000;
        check_outputs("after_second_reset");

        $display("checks = %0d of %0d", checks, CHECKS);
        $display("unknown_bits = %0d", unknown_bits);
        $finish;
    end

endmodule
