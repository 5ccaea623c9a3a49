# bias: start-up transient aborted at -40 C

## 1. Failure

With a 20 ns print step, the bias bench's start-up transient at -40 C stopped at 0.71 us with "timestep too small" in Q3, while vcc was still ramping.

## 2. Cause

The default maximum step followed the 20 ns print step. Q3 passes through a fast turn-on near the end of the kick, and the solver could not recover from the large step it had taken.

## 3. Fix

The transient uses a 1 ns step, so the maximum step is 1 ns. The run at each temperature completes in about 3 s.
