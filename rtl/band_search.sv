// ------------------------------------------------------------------------------
// band_search.sv    Successive approximation on the oscillator bank
// ------------------------------------------------------------------------------

`timescale 1ps/1ps

module band_search (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        start,
    input  logic        abort,
    input  logic [1:0]  p,
    input  logic [4:0]  band,
    output logic        band_load,
    output logic [4:0]  band_next,
    output logic        measure_start,
    output logic        long_gate,
    input  logic        measure_done,
    input  logic [11:0] count,
    output logic        done,
    output logic        error
);

    typedef enum logic [2:0] {IDLE, SAR, CENTRE, BELOW, ABOVE} step_t;

    step_t      step;
    logic [4:0] trial_bit;
    logic [4:0] centre, best;
    logic [7:0] best_distance;
    logic       best_low, best_high;

    // ---------------------------------------------------------------- count against target
    // At lock the 1.25 GHz node gives 2 (4 + P) counts a logic clock, whatever the reference.
    logic [11:0] target;
    logic [12:0] difference;
    logic [11:0] magnitude;
    logic [7:0]  distance;
    logic        count_high, count_low, closer;
    logic [4:0]  kept;

    assign target     = long_gate ? {(4'd8 + {1'b0, p, 1'b0}), 8'd0}
                                  : {2'd0, (4'd8 + {1'b0, p, 1'b0}), 6'd0};
    assign difference = {1'b0, count} - {1'b0, target};
    assign count_high = !difference[12] && difference != 13'd0;
    assign count_low  = difference[12];
    assign magnitude  = difference[12] ? 12'(-difference) : difference[11:0];
    assign distance   = magnitude > 12'd255 ? 8'd255 : magnitude[7:0];
    assign closer     = distance < best_distance;

    // A higher code adds capacitance and lowers the frequency, so a trial bit whose count
    // is still above target is kept.
    assign kept = count_high ? band : (band & ~trial_bit);

    // ---------------------------------------------------------------- next code
    logic last_trial, finish;

    assign last_trial = step == SAR && trial_bit[0];
    assign finish     = measure_done && ((step == BELOW && centre == 5'd31) || step == ABOVE);

    always_comb begin
        band_load = 1'b1;
        if (step == IDLE)
            band_next = 5'b10000;
        else if (step == SAR)
            band_next = last_trial ? kept : (kept | (trial_bit >> 1));
        else if (step == CENTRE && centre == 5'd0)
            band_next = 5'd1;
        else if (step == CENTRE)
            band_next = centre - 5'd1;
        else if (step == BELOW && centre != 5'd31)
            band_next = centre + 5'd1;
        else
            band_next = (finish && closer) ? band : best;

        if (abort || (step == IDLE ? !start : !measure_done))
            band_load = 1'b0;
    end

    // ---------------------------------------------------------------- search
    always_ff @(posedge clk or negedge rst_n)
        if (!rst_n) begin
            step          <= IDLE;
            trial_bit     <= 5'd0;
            centre        <= 5'd0;
            best          <= 5'd0;
            best_distance <= 8'd0;
            best_low      <= 1'b0;
            best_high     <= 1'b0;
            measure_start <= 1'b0;
            long_gate     <= 1'b0;
            done          <= 1'b0;
            error         <= 1'b0;
        end else begin
            measure_start <= band_load && !finish;
            done          <= 1'b0;

            if (abort) begin
                step <= IDLE;
            end else if (step == IDLE) begin
                if (start) begin
                    step      <= SAR;
                    trial_bit <= 5'b10000;
                    long_gate <= 1'b0;
                    error     <= 1'b0;
                end
            end else if (measure_done) begin
                if (step == SAR) begin
                    trial_bit <= trial_bit >> 1;
                    if (last_trial) begin
                        step      <= CENTRE;
                        centre    <= kept;
                        long_gate <= 1'b1;
                    end
                end

                // neighbour check, each code over the long gate
                if (step == CENTRE || closer) begin
                    best          <= band;
                    best_distance <= distance;
                    best_low      <= count_low;
                    best_high     <= count_high;
                end

                if (step == CENTRE && centre != 5'd0)
                    step <= BELOW;
                else if (step == CENTRE || (step == BELOW && centre != 5'd31))
                    step <= ABOVE;

                // The bank cannot reach the target if code 0 still counts low or code 31
                // still counts high. The search then stays at that end.
                if (finish) begin
                    step  <= IDLE;
                    done  <= 1'b1;
                    error <= closer ? (band == 5'd0 && count_low) || (band == 5'd31 && count_high)
                                    : (best == 5'd0 && best_low) || (best == 5'd31 && best_high);
                end
            end
        end

endmodule
