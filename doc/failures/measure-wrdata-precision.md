# Loop: repeated time point in the settling run's waveform

## Failure

The loop bench at slow stopped after the settling run with "time is not strictly increasing"
from the waveform reader, at 1.0284445 us.

## Cause

wrdata prints eight significant digits by default. Near 1 us a time step of the XSPICE
divider's breakpoints can be far below 10 fs, so two points printed the same time.

## Fix

Every deck of the command benches sets numdgt to 12 before wrdata. The reader still rejects a
repeated time, because a waveform with one has lost its order.
