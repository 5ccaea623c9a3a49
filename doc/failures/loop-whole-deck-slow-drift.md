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
cycles, which met it. The whole deck at fast has no result yet.
