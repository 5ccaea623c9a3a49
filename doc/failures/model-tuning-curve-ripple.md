# Model: tuning curve smooths the varactor's ripple

## 1. Failure

At fast the model's tuning slope at the lock voltage (0.560 V, band 23) is 126.7 MHz/V, where
the loop bench's lock search, from three oscillator runs within 30 mV of it, finds 159.1 MHz/V.
The settling-run comparison missed the specification's 20% at fast partly for this reason
(doc/failures/model-agreement-fast.md).

## 2. Cause

The model bench fits one cubic through ten oscillator runs of the lock band from 0.09 to 0.79 V.
The varactor's staggered slices give the curve a ripple that the cubic cannot follow. The slopes
between adjacent runs of the model bench at fast are 132, 115, 148, 108, 133, 155, 149, 130 and
107 MHz/V, and at slow 177, 180, 166, 178, 180, 172, 164, 148 and 143 MHz/V. Within each run the
frequency falls by about 0.5 MHz over 10 ns in the same way for every tuning voltage, so the
differences between runs hold and the ripple is the varactor's, not the measurement's. A local
quadratic through the runs within 70 mV of the lock voltage gives 142.0 MHz/V at fast (2.24 MHz
of bandwidth at the lock voltage, against 2.03 MHz from the cubic) and 173.6 MHz/V at slow (2.43
against 2.33 MHz). These figures come from the oscillator runs of a run of the model bench by
hand on the same circuits, worked with the model's open loop.

## 3. Fix

None yet. The model of the settling run now takes that run's own linear oscillator, so the
agreement row no longer depends on it. The bandwidth rows still read the cubic. The curve must
follow the runs (denser runs about the reachable range and a piecewise fit), and the bandwidth
must be centred with margin, for example by the pump current, because at slow the steepest part
of the ripple would put the bandwidth near the 2.5 MHz row. Listed as model_tuning_slope.
