# Model against the settling run at fast

## 1. Failure

settle_error_pct, the largest difference between the model's and the settling run's per-cycle phase error after a phase step, read 21.13% of the step at fast against the specification's 20% (`signoff sim signoff/pll.toml model --corner fast`, schematic, absolute phase errors). The same bench gave 17.61% at slow, and 10.12% at tt in a run by hand. Taken about each response's own settled error, it read 33.24% at fast (clean-clone `.ci/run`, model bench), with 13.81% at tt and 7.15% at slow.

## 2. Cause

The settling run at fast makes a step of 19.7 ps from its settled error, because the reference's kit inverter delays the reference edge by about 20 ps and the run settles at +10.5 ps. A small step makes every difference count, but the difference itself was dynamic, not a static offset. Per cycle, the run fell through its settled error at cycle 20 and overshot by 6 ps, where the model crossed at cycle 33 and overshot by 3 ps. The difference grew steadily for 25 cycles and then decayed with the loop, and none of it was left at the end. Two faults of the comparison made it.

The model of the settling run used the model's own tuning curve, a cubic over the whole band, whose slope at vlock is 126.8 MHz/V at fast. The settling run's Verilog-A oscillator is linear, with the lock search's gain of 159.1 MHz/V from three runs 30 mV apart about vlock, and loads vtune with the fitted capacitance alone. The run's loop gain was therefore a quarter higher than the model's. At tt and slow the two slopes agree within 2% and 6% (143.7 and 146.6 MHz/V, 174.3 and 165.4 MHz/V), which is why those corners passed.

The settling run also began 2.1 mV of vtune above the point where it settled (about 60 ppm of frequency), so it answered a frequency step as well as the phase step, and the model, started at its own lock voltage, did not. The cause is in doc/failures/model-settling-start-frequency.md.

The pump's net charge against the skew at the PFD's inputs was run at fast (behavioural feedback driver, 10 skews from -67 to +53 ps). Its slope rises smoothly from 617 uA where the reference is early to 905 uA where it is late, and is 880 to 905 uA where the run settles, against the model's 854 uA. That is 3 to 6%, a small part of the difference, and no dead zone shows.

## 3. Fix

The model of the settling run now takes the run's own oscillator, the lock search's gain and the fitted tuning-node capacitance (settle.run_model), and starts its filter as far from its own lock voltage as the run's vtune at the step lies from its settled vtune (the tuning_offset of compare_step, measured in the run). The oscillator model is calibrated in the settling deck itself, so that this offset is now 0.08 to 0.43 mV.

The phase step still reaches the PFD as about 20 ps at slow and fast, and 26 ps at tt. A step of 50 ps at the PFD was tried at slow, where the settled error of -26.8 ps makes the response largest. The table below gives every attempt.

| Attempt | Change | Figure at fast | Run |
|---|---|---|---|
| 1 | absolute phase errors, model with the PFD and pump figures taken with the behavioural divider's edge | 21.13% | `signoff sim`, model bench |
| 2 | each response taken about its own settled error, so that the static offset is left out | 33.24% (tt 13.81%, slow 7.15%) | clean-clone `.ci/run`, model bench |
| 3 | model with the run's own linear oscillator, started at the run's tuning offset; oscillator model calibrated in the settling deck | 5.41% (tt 2.92%, slow 2.94%) | build/modelfit/{fast,tt,slow}, settling part of the model bench with the block runs of attempt 2 |

Attempt 3 is schematic. Without the tuning offset the same runs read 8.83% at fast and 4.40% at tt, and with the model's cubic curve as well 20.56% at fast. The step at the PFD was left as it was. With 50 ps at the PFD (79.6 ps at the source) the run at slow read 1.63%, but its phase error drifted by 1.92 ps over the last 100 cycles against the 2 ps of the lock criterion (run build/modelfit/slow_step50, schematic), and the loop bench's lock_corners rests on the same run at slow. With the present step the drift at slow is 1.10 ps.
