// ------------------------------------------------------------------------------
// vco_va.va    Behavioural quadrature oscillator with tuning input
// ------------------------------------------------------------------------------

`include "constants.vams"
`include "disciplines.vams"

module vco_va(outp, outn, vtune, vcc, vss);
    inout outp, outn, vtune, vcc, vss;
    electrical outp, outn, vtune, vcc, vss;
    electrical x, y;

    // tuning
    parameter real f0    = 5e9    from (0:inf);
    parameter real kvco  = 150e6;
    parameter real v0    = 0.6;
    parameter real fmin  = 1e9    from (0:inf);
    parameter real fmax  = 20e9   from (0:inf);
    parameter real ctune = 0.0    from [0:inf);

    // output levels
    parameter real vdrop = 0.2;
    parameter real amp   = 0.2    from [0:inf);
    parameter real sharp = 0.0    from [0:inf);
    parameter real rout  = 50     from (0:inf);

    // start-up and amplitude loop
    parameter real phase = 0.0;
    parameter real gamp  = 0.05   from (0:1];
    parameter real kick  = 1e-6   from [0:inf);
    parameter real cstate = 1e-12 from (0:inf);

    real w, wnom, r2, state, drive;

    analog begin
        wnom = `M_TWO_PI * f0;
        w = `M_TWO_PI * min(max(f0 + kvco * (V(vtune, vss) - v0), fmin), fmax);
        r2 = V(x) * V(x) + V(y) * V(y);

        // state equations
        // The operating point pins the state to the start phase, because the
        // free equations rest at the origin. The transient operating point
        // runs with analysis("tran") set, so the switch is made on the time.
        // With uic there is no operating point, and the small kick term starts
        // the oscillation from the origin within about 10 ns at a random phase.
        if ($abstime <= 0) begin
            I(x) <+ cstate * wnom * (V(x) - cos(phase * `M_PI / 180));
            I(y) <+ cstate * wnom * (V(y) - sin(phase * `M_PI / 180));
        end else begin
            I(x) <+ cstate * (ddt(V(x)) + w * V(y) - gamp * w * V(x) * (1 - r2) - kick * w);
            I(y) <+ cstate * (ddt(V(y)) - w * V(x) - gamp * w * V(y) * (1 - r2));
        end

        // tuning-node load of the varactor
        I(vtune, vss) <+ ctune * ddt(V(vtune, vss));

        // output stage
        if (sharp > 0)
            state = tanh(sharp * V(x)) / tanh(sharp);
        else
            state = V(x);
        drive = V(vcc, vss) - vdrop;
        I(outp, vss) <+ (V(outp, vss) - (drive + amp * state)) / rout;
        I(outn, vss) <+ (V(outn, vss) - (drive - amp * state)) / rout;
    end
endmodule
