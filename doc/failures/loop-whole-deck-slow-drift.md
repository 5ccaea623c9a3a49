# Loop: whole transistor deck at slow misses the drift criterion

## Failure

The whole transistor deck at slow (`make lock-corners`, run once outside CI) had no cycle slip
and 20 oscillator cycles in every feedback period, but its phase error drifted by 2.15 ps over
the last 100 reference cycles against 2 ps, with a static error of -66.9 ps and 0.62 us to
settle within 2 ps.

## Cause

Not found. The static error at slow is more than twice that at tt (-27.4 ps), so the pump's net
charge at zero phase error, and the width of the UP and DN pulses that cancel it, are larger
there. Whether the drift is the tail of the settling or a dither of those pulses was not
examined.

## Fix

None yet. The loop bench at slow in CI carries lock from the settling run and ten transistor
cycles, which met it.

The whole deck at fast was started once more outside CI (`LOOP_WHOLE_DECK=1 signoff sim
signoff/pll.toml loop --corner fast`), with a clean-clone `.ci/run` beside it for its last
20 minutes. The bench's limit of 100 minutes stopped it at 1.044 us of its 1.09 us, so it has
no result either. The whole deck now stops 220 cycles after the step instead of 270, which cuts
its points by about 18%.

Both corners were started again at 220 cycles with `make lock-corners`, and ran for their first
30 minutes alone and then beside a clean-clone `.ci/run` (run C) at the lowest priority. The
bench's limit of 110 minutes stopped them at about 0.45 us (slow) and 0.41 us (fast) of about
0.91 us, so neither has a result. They need a machine without other runs.

A further start of both corners side by side with nothing else running advanced about 15 ns of
simulated time a minute at slow and 12 ns a minute at fast, so each needs about 60 and 75
minutes for its 0.91 us. It was stopped at 0.22 us and 0.15 us to free the machine.

## Run after the pump, filter and oscillator changes

`make lock-corners` on commit fabdb47 ran both corners to their 220 cycles with no other long
run beside them. At slow the deck locked with a drift of 1.28 ps and a static error of
-37.42 ps (the model -37.75 ps), settling within 2 ps in 0.320 us, so the drift of the earlier
run is not seen on the present loop. Fast is given in loop-whole-deck-startup-count.md.
