// ------------------------------------------------------------------------------
// watchdog.sv    Reference loss detector in the feedback domain
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module watchdog #(
    parameter int QUIET_LIMIT = 14
) (
    input  logic fb,
    input  logic rst_n,
    input  logic heartbeat,
    output logic starved
);

    // ---------------------------------------------------------------- reset release
    logic [1:0] release_chain;
    logic       fb_rst_n;

    always_ff @(posedge fb or negedge rst_n)
        if (!rst_n) release_chain <= 2'b00;
        else        release_chain <= {release_chain[0], 1'b1};

    assign fb_rst_n = release_chain[1];

    // ---------------------------------------------------------------- heartbeat
    logic [2:0] beat;
    logic [3:0] quiet;
    logic [2:0] recovery;
    logic       change;

    assign change = beat[2] != beat[1];

    // The limit of 14 sets starved within 18 feedback cycles of the last heartbeat toggle,
    // 3 of them in the synchroniser, which is 72 ns at 250 MHz and 83 ns at 217 MHz.
    // Once the reference is back, starved is held for seven more toggles, which is longer
    // than the logic takes to synchronise it and to raise its own preset and clear locked.
    always_ff @(posedge fb or negedge fb_rst_n)
        if (!fb_rst_n) begin
            beat     <= 3'b000;
            quiet    <= 4'd0;
            recovery <= 3'd0;
            starved  <= 1'b0;
        end else begin
            beat <= {beat[1:0], heartbeat};

            if (change)
                quiet <= 4'd0;
            else if (quiet != 4'(QUIET_LIMIT))
                quiet <= quiet + 4'd1;

            if (!starved) begin
                recovery <= 3'd0;
                starved  <= !change && quiet == 4'(QUIET_LIMIT);
            end else if (change) begin
                recovery <= recovery + 3'd1;
                starved  <= recovery != 3'd6;
            end
        end

endmodule
