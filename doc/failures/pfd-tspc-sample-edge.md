# pfd: TSPC lock sample read dirty at zero offset

## 1. Failure

With a 0.15/1.3 µm ramp device in the sample delay, the pfd bench read dirty_ref = 1 and dirty_fb = 1 at zero offset, although the sample clock crossed mid-rail 114 ps after qu and qd had cleared.

## 2. Cause

The sample clock comes from a single inverter on a linear ramp, so its edge takes about 0.3 ns. The PMOS clock device of the input stage starts to close well before mid-rail, and the latch node needs about 100 ps through three series PMOS to follow qu and qd. The flip-flop therefore sampled before the latch node had risen.

## 3. Fix

The sample delay was lengthened to about 1.1 ns at mid-rail. The bench takes the lock margin at the latch node (ref_x) and prints the dirty flags for every offset, which show where a phase error starts to read dirty.

The TSPC sample flip-flop was replaced by a ramp that times the UP pulse itself (see pfd-sample-ramp-tail.md).
