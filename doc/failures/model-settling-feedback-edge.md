# model: static error of the settling run missed by 5 ps

## 1. Failure

The first comparison of the model with the settling run at tt (run build/model/tt) matched the
step response cycle by cycle but settled at -4.6 ps where the run settled at +0.5 ps. The
difference was 11% of the nominal 50 ps step and 21% of the 26 ps step that the run made.

## 2. Cause

The phase-path runs drive the feedback input from a kit inverter, as the MMD's output cell does.
The settling run's feedback comes from the behavioural divider, a 5 ps edge through 100 ohm. The
PFD's inputs trigger at different points of a slow and a sharp edge, so the same crossings at
vdd/2 give a static error about 9 ps apart (-9.3 ps with the inverter, 0.1 ps with the sharp
edge, tt).

## 3. Fix

The model of the settling run takes its PFD and pump figures from three more phase-path runs with
the divider's output stage on the feedback input. They give a static error of 0.1 ps, and the
model then settles at -0.5 ps against the run's +0.5 ps, with settle_error_pct at 10.1% of the
run's own step (model against the settling run, run build/model/tt). The model of the transistor
loop keeps the inverter. The MMD's output edge itself has not been characterised, so the static
term of step_error_pct at tt is not known until the whole deck runs.
