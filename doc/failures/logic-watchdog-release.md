# logic: locked and preset glitched when the reference returned

## 1. Failure

In a first Icarus run of the logic around a simple oscillator stand-in, the reference was stopped in lock and restarted after 100 ns. `preset` fell for about 6 ns and `locked` rose again for the same time, just after the reference returned and before the logic had raised its own preset.

## 2. Cause

The watchdog cleared `starved` as soon as it saw the heartbeat toggle again, about three feedback cycles after the first `clk_cfg` edge. The logic only sees `starved` through two flip-flops on `clk_cfg` and needs one more clock to set its preset and clear its lock detector, so for a short time neither held the outputs.

## 3. Fix

Once set, `starved` stays set until the watchdog has counted seven more heartbeat toggles, which is longer than the logic's synchroniser and its own update. The rerun held `preset` high and `locked` low from the stop until the new band search, and `locked` fell 67 ns after the reference stopped.
