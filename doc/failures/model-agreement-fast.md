# Model against the settling run at fast

## 1. Failure

settle_error_pct, the largest difference between the model's and the settling run's per-cycle phase error after a phase step, read 21.13% of the step at fast against the specification's 20% (`signoff sim signoff/pll.toml model --corner fast`, schematic, absolute phase errors). The same bench gave 17.61% at slow, and 10.12% at tt in a run by hand.

## 2. Cause

The settling run starts with the reference 50 ps ahead of the first feedback edge at the source, but the reference's kit inverter delays it, so the PFD sees 30.2 ps at fast, and the run settles at +10.5 ps. The response is therefore about 20 ps, comparable to the pump's static offsets, and a difference of 4 ps between model and run is already 20%.

## 3. Attempts

| Attempt | Change | Figure at fast |
|---|---|---|
| 1 | absolute phase errors, model with the PFD and pump figures taken with the behavioural divider's edge | 21.13% (signoff sim, model bench) |
| 2 | each response taken about its own settled error, so that the static offset is left out (the committed comparison) | 33.24% (clean-clone `.ci/run`, model bench at fast; tt 13.81%, slow 7.15%) |

The row stays in signoff/pending. A larger step at the PFD (the reference inverter's delay added to the step) would make the comparison meaningful at fast, but it changes the settling run that carries lock_corners at slow and fast, where the drift already sits at 1.5 to 1.7 ps of the 2 ps criterion, so it was not made here.
