# vco_va: oscillator does not start

## 1. Failure

In benches/blocks/behav_vco.sp the output of vco_va stayed flat at the common mode (v(outp) = 1.2935 V at every point, swing 0 V), so every frequency measurement failed.

## 2. Cause

The free state equations have their equilibrium at the origin, and a noiseless transient never leaves it. The first version pinned the state to the start phase under `analysis("static")`, but ngspice evaluates the transient operating point with the `tran` flag set and `static` clear, so the pin was never applied.

## 3. Fix

The pin is now selected by `$abstime <= 0`, which holds during every operating point. A kick term of 1e-6 in the x equation starts the oscillator from the origin when the operating point is skipped (`uic`). The frequency at 0.6 V is unchanged to six digits (4.99831 GHz at 2 ps steps), and a `uic` run reaches full swing within 10 ns.
