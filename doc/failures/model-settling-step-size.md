# model: settling run's step is 26 ps, not 50 ps

## 1. Failure

The settling run at tt (run build/model/tt) began with a phase error of 26.2 ps at the PFD's
inputs, where the deck is built for a 50 ps step.

## 2. Cause

The deck places the reference 50 ps ahead of the feedback edge that a first run found, but the
reference reaches the PFD through a kit inverter whose delay (about 24 ps at tt) that first run
does not see, because it has no reference edge.

## 3. Fix

The comparison with the model takes the step as the run's own first phase error, so
settle_error_pct and step_error_pct are in % of the step the run made. The model starts from the
same error. The deck itself is unchanged, and its step still falls short of 50 ps.
