// ------------------------------------------------------------------------------
// lock_detector.sv    Phase lock judged from the PFD lock samples
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module lock_detector (
    input  logic clk,
    input  logic reference,
    input  logic rst_n,
    input  logic enable,
    input  logic dirty_ref,
    input  logic dirty_fb,
    output logic locked
);

    // ---------------------------------------------------------------- capture
    // From about 0.06 to 0.65 ns after its own edge each PFD sample reads clean whatever
    // the cycle did, so the samples are captured on the falling edge of the reference,
    // half a period from either edge, and never on clk.
    logic dirty, captured;

    assign dirty = dirty_ref | dirty_fb;

    always_ff @(negedge reference or negedge rst_n)
        if (!rst_n) captured <= 1'b0;
        else        captured <= dirty;

    // ---------------------------------------------------------------- samples
    // clk runs at half the reference rate, so its rising edge alone reads every second
    // reference cycle. The falling-edge synchroniser reads the cycles in between, and
    // each clk cycle brings two samples, of which the rising-edge one is the older.
    // A capture near the threshold can go metastable, and the synchronisers give it
    // half a reference period and two more stages to settle.
    logic older, newer;

    synchroniser         rise_sync (.clk, .rst_n, .d(captured), .q(older));
    synchroniser         fall_sync (.clk(~clk), .rst_n, .d(captured), .q(newer));

    // ---------------------------------------------------------------- start
    // The count starts two clocks after enable, when the synchronisers first hold samples
    // of reference cycles after the PFD's release.
    logic [1:0] primed;

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n)       primed <= 2'b00;
        else if (!enable) primed <= 2'b00;
        else              primed <= {primed[0], 1'b1};

    // ---------------------------------------------------------------- judgement
    // Out of lock, count holds the clean cycles in a row. In lock, it holds the dirty cycles
    // among the last 16 in history, and each new sample is judged on the 16 cycles ending
    // with it.
    logic [15:0] history;
    logic [7:0]  count;
    logic [7:0]  run;
    logic        reached;
    logic [2:0]  window_older, window_newer;

    assign run          = newer ? 8'd0 : older ? 8'd1 : count + 8'd2;
    assign reached      = !older && (count == 8'd255 || (count == 8'd254 && !newer));
    assign window_older = count[2:0] + {2'b00, older} - {2'b00, history[15]};
    assign window_newer = window_older + {2'b00, newer} - {2'b00, history[14]};

    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            history <= 16'd0;
            count   <= 8'd0;
            locked  <= 1'b0;
        end else if (!enable || !primed[1]) begin
            history <= 16'd0;
            count   <= 8'd0;
            locked  <= 1'b0;
        end else begin
            history <= {history[13:0], older, newer};
            if (!locked && reached) begin
                count  <= {7'd0, newer};
                locked <= 1'b1;
            end else if (!locked) begin
                count  <= run;
            end else if (window_older >= 3'd4 || window_newer >= 3'd4) begin
                count  <= {7'd0, !newer};
                locked <= 1'b0;
            end else begin
                count  <= {5'd0, window_newer};
            end
        end

endmodule
