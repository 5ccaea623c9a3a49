# model: settling run starts off its lock frequency

## 1. Failure

The settling run at fast (clean-clone model bench) ran at 5.000200 GHz before the phase step, with its filter at vlock, and settled with vtune 2.08 mV lower. The run therefore began with a frequency error of about 60 ppm on top of its phase step. The offset was 2.01 mV at tt and 1.48 mV at slow. It made settle_error_pct worse at every corner, and its slow tail took 0.4 to 0.6 ps of the 2 ps drift allowed over the last 100 cycles.

## 2. Cause

The Verilog-A oscillator, integrated at the deck's step of 6.25 ps, runs about 0.3% slower than its parameter, and the error shrinks wherever the step is cut. Its f0 was scaled by a run of the oscillator alone on a tuning source, where nothing cuts the step. In the settling deck the transistor PFD, pump and bias and the divider's events cut it, so the same f0 ran 40 ppm faster with the PFD held in reset and about 60 ppm faster in lock.

## 3. Fix

The f0 is now scaled by a 14 ns run of the settling deck itself, with the PFD held in reset and no reference edge (settle.model_frequency), which costs about 9 CPU-seconds more than the old run. The oscillator then starts within 15 ppm of the target (4.999933 GHz at fast), and the tuning offset at the step is 0.43 mV at fast, 0.25 mV at tt and 0.08 mV at slow (runs build/modelfit/fast, tt and slow, schematic). The drift over the last 100 cycles fell from 1.51 to 1.10 ps at slow and from 1.04 to 0.95 ps at tt. What is left comes from the pump's switching in lock, which cuts the step further. The model of the settling run starts at the same offset, measured in the run (settle.tuning_offset).
