# noise: coil loss read at the wrong frequency

## 1. Failure

The first tank noise runs read the white level of the tank's noise current at 100 MHz. The short-circuit noise current there was about 0.1 nA/√Hz at every bias point and fell by a factor of eight towards 10 GHz, so the oscillator's white phase noise came out far above what the tank's loss allows.

## 2. Cause

The coil's loss is a series resistance. With lp and ln held, its noise current is 4kT/R below the coil's corner (R/2πL, about 500 MHz) and only 4kT/(Q²R) at the carrier, where the impulse sensitivity acts. A sweep that stops at 1 GHz cannot show this.

## 3. Fix

The sweep runs to 10 GHz and the white level is read at the oscillator frequency. The part of the low-frequency noise above that level is treated as slow noise, which acts through the mean of the impulse sensitivity only.
