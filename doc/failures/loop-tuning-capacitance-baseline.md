# Loop: negative tuning-node capacitance at fast

## Failure

The loop bench stopped at fast with a tuning-node capacitance of -0.60 pF from its fit run.

## Cause

The capacitance was the charge that a 10 mV step on vtune drew over 25 ns, less the mean current
of the 8 ns before the step. The tank's own current into vtune through the varactors still
changes 12 ns after the start at fast, so the baseline was wrong by more than the step's charge.

## Fix

The fit runs the same deck twice, with and without the step, side by side, and takes the
difference of the two currents, which cancels the tank's own current whatever its course. At
fast it reads 5.04 pF.
