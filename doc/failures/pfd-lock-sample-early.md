# pfd: lock samples read dirty at zero offset

## 1. Failure

With two dlygate4sd3 cells (0.82 ns) in each sample clock, the pfd bench read dirty_ref = 1 and dirty_fb = 1 at zero offset. The sample came 121 ps before UP and DN had cleared.

## 2. Cause

The kit flip-flop takes about 0.22 ns from clock to Q and about 0.23 ns from reset to Q when loaded, and the reset path adds 0.24 ns. UP and DN therefore clear about 0.94 ns after the edge, not 0.15 ns.

## 3. Fix

A third dlygate4sd3 gives 1.11 ns of sample delay and 171 ps of margin at lock. A feedback lead of 0.3 ns still reads dirty_fb = 1, and a lead of 1 ns reads dirty_fb = 1 and dirty_ref = 0.

The compact phase detector replaced the kit flip-flops and these delay cells, and its sample times the UP pulse itself (see pfd-sample-ramp-tail.md).
