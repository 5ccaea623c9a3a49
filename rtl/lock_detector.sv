// ------------------------------------------------------------------------------
// lock_detector.sv    Phase lock judged from the PFD lock samples
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module lock_detector (
    input  logic clk,
    input  logic rst_n,
    input  logic enable,
    input  logic dirty_ref,
    input  logic dirty_fb,
    output logic locked
);

    // ---------------------------------------------------------------- samples
    // Both samples are flip-flop outputs of the PFD, so their OR is synchronised as one.
    logic dirty;

    synchroniser dirty_sync (.clk, .rst_n, .d(dirty_ref | dirty_fb), .q(dirty));

    // ---------------------------------------------------------------- history
    // Out of lock, history counts clean samples in a row. In lock it holds the ages of the
    // last three dirty samples, 15 standing for none in the window, so that a dirty sample
    // with the third-last one at most 14 samples back makes 4 dirty in 16.
    logic [11:0] history;
    logic [3:0]  newest, middle, oldest;

    assign newest = history[3:0];
    assign middle = history[7:4];
    assign oldest = history[11:8];

    function automatic logic [3:0] older(input logic [3:0] age);
        return age == 4'd15 ? age : age + 4'd1;
    endfunction

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= 12'd0;
            locked  <= 1'b0;
        end else if (!enable) begin
            history <= 12'd0;
            locked  <= 1'b0;
        end else if (!locked) begin
            if (dirty) begin
                history <= 12'd0;
            end else if (history == 12'd255) begin
                history <= 12'hfff;
                locked  <= 1'b1;
            end else begin
                history <= history + 12'd1;
            end
        end else if (dirty && oldest != 4'd15) begin
            history <= 12'd0;
            locked  <= 1'b0;
        end else if (dirty) begin
            history <= {older(middle), older(newest), 4'd0};
        end else begin
            history <= {older(oldest), older(middle), older(newest)};
        end

endmodule
