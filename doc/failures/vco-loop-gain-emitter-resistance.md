# vco: small-signal loop gain below target

## 1. Failure

The loop-gain run of benches/vco.py (code 31, vtune 0, coil Q 10) gave 2.06 at tt with Nx=2 core devices, where Architecture §4 asks for 3 at the slow corner.

## 2. Cause

At 1.4 mA an npn13G2 with Nx=2 reaches a gm of 26 mS at 5 GHz against 54 mS for an ideal device, because of its emitter and base resistance. The coupling caps then passed 0.89 of the swing, and the coil alone took 88% of the tank loss at 4.47 GHz.

## 3. Fix

The core devices were widened to Nx=12 (gm 45 mS at 1.4 mA) and the base coupling caps raised to 400 fF. The loop gain at code 31 is now 3.15 at tt, 4.66 at fast and 2.03 at slow, with 3.79 at code 15 at tt. The slow figure is still short of 3. Scaling gm with current, reaching it at code 31 would take roughly 4.5 mA in the tail (an estimate, not simulated), above the 3.0 mA budget, so the shortfall is left open. The oscillator starts in every run at every corner, in 2.4 ns at slow.
