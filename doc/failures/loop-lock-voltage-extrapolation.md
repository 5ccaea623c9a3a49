# Loop: lock voltage extrapolated far outside its tuning points at fast

## Failure

At fast the band search left the oscillator 13.6 MHz below 5 GHz at vpreset (0.443 V). The
quadratic through vpreset and 0.08 V either side put the lock voltage at 0.592 V with a gain of
54.6 MHz/V, far outside the three points and against about 155 MHz/V from the vco bench.

## Cause

The curvature of a quadratic fitted over 0.16 V says little about the curve 0.07 V beyond it,
so its root and its slope there were both wrong.

## Fix

The lock voltage is refined once with three more runs at the first answer and 0.03 V either
side, and the root and gain are taken from that fit: 0.560 V and 159 MHz/V at fast. A whole-deck
run at fast that had started from 0.592 V was stopped before its end and gave no result.
