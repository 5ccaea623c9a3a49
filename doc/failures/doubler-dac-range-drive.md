# doubler: offset DAC range short at the vcobuf drive

## 1. Failure

Driven from the vcobuf with the tank's swing, the limiter inputs carry 0.21 V (I) and 0.16 V (Q) peak differential at tt, and 0.16 V and 0.15 V at the slow corner. With the step held at 0.15° of crossing shift at the worst corner, 63 steps of the 6-bit offset DAC cover only ±13 mV (I) and ±10 to ±12 mV (Q) at the limiter input, against the 19 mV that 4σ of limiter and comparator offset asks.

## 2. Cause

A step of θ degrees at an input amplitude A is θ·π/180·A of offset, so ±19 mV in 63 steps of 0.15° needs A of at least 0.23 V on both paths at every corner. The RC-CR network passes 0.71 of its input at best, and the vcobuf gives about 0.37 V peak differential, so the limiters see less than that.

## 3. Fix

Not fixed yet. The DAC is sized for a step of 0.15° at the worst corner, and the range is what that step leaves. A larger limiter input is needed, for example a first-order all-pass lattice in place of the RC-CR pair, which passes the whole input with the same resistors and capacitors.
