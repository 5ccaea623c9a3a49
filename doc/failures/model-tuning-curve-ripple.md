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

The model bench now runs the lock band at 21 tuning voltages, 35 mV apart from vpreset - 0.35 V
to vpreset + 0.35 V, which gives six points a period of the ripple (about 0.21 V, the spacing of
the slice taps). The model's tuning curve is a cubic spline through these runs (tune_volts and
tune_hz of Params), so its slope at every tuning voltage is the local slope of the runs. The
cubic is kept for the bank fit alone. The following table gives the slopes between adjacent runs
over the tuning voltages that the temperature swing reaches (schematic, runs of the 35 mV grid with
the model bench's own deck; at fast the swing locks in band 22, which the model scales from band
23).

| Corner | Band of the runs | vtune reached | Slope between adjacent runs |
|---|---|---|---|
| tt | 15 | 0.195 to 0.554 V | 131.6 to 173.3 MHz/V |
| slow | 9 | 0.358 to 0.534 V | 163.8 to 179.3 MHz/V |
| fast | 23 | 0.325 to 0.488 V | 101.3 to 155.2 MHz/V |

At the lock voltage of tt the spline gives 141.4 MHz/V against 143.7 MHz/V from the lock search.
With the spline and the filter of that time the `loopgain` bench at tt read 2.017 to 2.594 MHz
with at least 59.2 deg, over the 2.5 MHz row, so the bandwidth was centred again
(doc/failures/lpf-bandwidth-ripple-margin.md).
