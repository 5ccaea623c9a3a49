# Cubic through the lock band's grid at slow

## 1. Failure

The loopgain bench stopped at slow with "tuning curve misses a point by 2.59 MHz" (`signoff sim signoff/pll.toml loopgain --corner slow`, schematic, after the lower four varactor taps were raised by 60 mV). The polynomial that moves each measured band to vpreset, and that gives the drift's reference frequency, is checked to pass within 2 MHz of every oscillator run of the lock band.

## 2. Cause

The lock band is now measured on a grid of 26 runs from 0.11 to 0.81 V, 35 mV apart, so that the model's spline follows the varactor slices' ripple. A cubic through that grid cannot follow the flattening above 0.7 V at slow: it missed the run at 0.807 V by 2.59 MHz. On the same runs a fourth-order fit misses by 1.28 MHz, a fifth-order fit by 0.56 MHz and a sixth-order fit by 0.39 MHz.

## 3. Fix

The polynomial is of fifth order. The model's frequency within the band still comes from the spline through the runs; the polynomial only places the bank's bands at vpreset and the drift's reference. The 2 MHz check is unchanged.
