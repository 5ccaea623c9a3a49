# Loop: operating point of the whole core

## Failure

The whole core at tt (every block on transistors) gave no operating point. Gmin and source
stepping both failed, with NaN on the bias amplifier's mirror node and on the doubler's mirror
gate. The same failure appeared with and without the `.ic` on the filter nodes.

## Cause

The core holds about 950 MOSFETs, several high-gain feedback loops (bias amplifier, pump
replica, comparator latch) and many unset flip-flop states, so a direct DC solution at full
supply has no good starting point.

## Fix

The loop and cycles benches ramp vcc and vdd from 0 V over 3 ns. The operating point at zero
supply is trivial, and the blocks start up as they do on silicon. The bias cell's start-up
circuit was designed for such a ramp.
