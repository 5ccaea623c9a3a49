# Step comparison missed at fast with the deck's frequency error left out

## 1. Failure

In run G (clean-clone `.ci/run` of commit 308aa39) the row model_vs_transistors read 20.07 % of the step at fast against 20 %, and 16.11 % at tt and 4.39 % at slow. Over the first cycles after the step the whole deck's phase error held near 26.7 ps for five cycles while the model's fell from the first cycle, and the largest difference, 5.39 ps, came at cycle 22.

## 2. Cause

The whole deck starts every filter node at the lock voltage of the oscillator runs, which lay 6.1 mV (fast), 4.5 mV (tt) and 1.2 mV (slow) off the vtune at which the deck settles, so the deck starts with a frequency error that first holds its phase error up. The comparison started the model at its own lock voltage with no such error. The comparison with the settling run already started the model at that run's tuning offset.

## 3. Fix

The loop bench takes the whole deck's tuning offset (vtune at the step less its mean over the comparison's window) and starts the model there, as for the settling run, and prints it as `step_tuning_offset_mv`. With run G's own waveforms and block runs, read again through the bench's code with the simulator runs left out, the figure is 7.08 % at tt, 5.61 % at slow and 3.46 % at fast. A run of the loop bench alone at fast with the change (`signoff sim signoff/pll.toml loop --corner fast`, commit 6dea108, schematic) read 3.46 % with a tuning offset of -6.14 mV. No whole `.ci/run` has been made with the change.
