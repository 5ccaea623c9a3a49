# noise: balanced-point noise of a limiting chain over its output slope

## 1. Failure

The first additive estimate of the bypass path divided the output noise of vcobuf, bypass and outbuf at their balanced point by the output's crossing slope from the transient. It gave about 1.2 µV/√Hz at the output and some 0.8 ps in the band, forty times the budget of the stages after the oscillator.

## 2. Cause

At the balanced point every stage has its full small-signal gain, including the gain for slow noise behind the AC couplings, while the output's crossing slope is limited by the stages' swing and bandwidth. Noise and slope therefore do not see the same gain. A limiting stage does not pass slow noise with its small-signal gain either, because it sits in limit outside the crossings.

## 3. Fix

The chain's noise is referred to the tank through its small-signal gain at the carrier (an AC run in the same deck) and divided by the tank's crossing slope. Only the noise from the edge rate upwards is folded into the band, and the level at the edge rate stands in for the slow part. The XOR, whose gain from the limiters is zero at the balanced point, keeps its own output slope.
