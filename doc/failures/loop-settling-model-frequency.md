# Loop: settling run started 16 MHz off at slow

## Failure

The first settling run at slow did not lock within its 1.08 us. vtune moved from the fitted lock
voltage of 0.523 V to 0.611 V, and the phase error grew from 20 ps to 164 ps before it settled,
so the drift over the last 100 reference cycles was 25 ps.

## Cause

The Verilog-A oscillator, integrated at the deck's 6.25 ps step, runs about 0.3% slower than its
f0 parameter, as the transistor oscillator does. The model was given f0 = 5.000 GHz at the lock
voltage found by the transistor runs, so it started 16 MHz slow, a frequency step and not a
phase step.

## Fix

A 12 ns run of the model alone at the lock voltage and the deck's step measures its frequency,
and f0 is scaled so that it reads 5.000 GHz there (5.016 GHz at slow). The settling run at slow
then locked with a drift of 1.5 ps and a static error of -26.5 ps.
