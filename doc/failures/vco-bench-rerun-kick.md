# vco bench: later runs of a deck start without the kick

## 1. Failure

At slow the band step near 5.12 GHz came out at 41.7 MHz in one run of the bench and 38.7 MHz in the next, with the same netlist. Code 7 at vtune 0.45 V read 5.0719 GHz as the first transient of its deck and 5.0658 GHz as the second, even with the same vtune in both.

## 2. Cause

Every deck ran its tuning voltages one after another, with `alter` between `tran` commands. Only the first transient started with the coil current that the `.ic` kick sets up. Later ones started at about 70 mV and were still growing through the measurement window, so they read low. All range, Kvco and device-voltage runs after the first of each deck were affected.

## 3. Fix

Each transient after the first in a deck now follows a `reset`, then the `alter` of vtune. Repeated runs now give the same frequency to the last digit, and the resets add little CPU time. Since `reset` also restarts the `rusage` total, the bench now takes each transient time as it is printed.
