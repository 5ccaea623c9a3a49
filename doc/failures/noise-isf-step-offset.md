# noise: integration error in the impulse sensitivity

## 1. Failure

The first impulse sensitivity at tt, from 24 kicks of 5 fC against a run without any pulse source, had a mean of 7% of its peak, and the values half a cycle apart differed by up to 50%, although the tank is differential and the two halves should mirror each other. The mean sets the upconversion of slow noise, which put the oscillator at -101.7 dBc/Hz at 1 MHz.

## 2. Cause

At 6.25 ps a step, trap integration reads the oscillator about 0.3% slow. The kick's break points force short steps around each kick, where the phase error is smaller, so every kick advanced the phase by a few percent of its own step whatever its position in the cycle.

## 3. Fix

The run without kicks carries the same pulse source at zero current, so both runs take the same steps around each kick, and kicks of either sign run side by side. The true response changes sign with the charge and the integration's error does not, so the half sum of the two is taken as the sensitivity and the half difference is printed as its spread. A spread of more than 25% of the sensitivity's rms fails the run.
