# Model against the whole deck: static offset in the step comparison

## 1. Failure

The first step comparison of the loop bench took the largest difference of the absolute per-cycle phase errors of the model and the whole transistor deck. Applied to the whole deck of an earlier clean-clone run at tt (loop.txt of that run, 270 cycles from the step), it gave 58% of the step.

## 2. Cause

The deck settles at -27.4 ps and the model at -10.5 ps. The model takes the pump's net charge at zero phase error from the phase subckt with a kit inverter on fb, and the deck's feedback edge comes from the MMD, whose output edge is not characterised, so the two static errors differ by 17 ps. That offset, not the loop's dynamics, made the 58%.

## 3. Fix

compare_step now takes each response about its own settled error (the mean of its last 100 cycles), starts the model that far from its own settled error, and returns both settled errors, which the benches print. The same deck then reads 7.4%. The static offset is listed as an open item (model_static_offset).
