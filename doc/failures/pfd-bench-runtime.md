# pfd: testbench too slow with a 1 ps step

## 1. Failure

The first pfd bench ran a 14 ns transient with a 1 ps step for each of eight offsets. It had reached 3.2 ns of the first run after 10 minutes.

## 2. Cause

The 1 ps step forced 1 ps as the maximum step, and the kit flip-flops and delay cells evaluate many PSP devices at every point.

## 3. Fix

The bench uses a 10 ps step and a 9.5 ns run, measuring the second reference edge. The eight offsets run in about 80 s, and the pulse widths at zero offset differ by less than 1 ps from a run with a 2 ps step.

The compact phase detector replaced the kit flip-flops, and the bench now runs a 5 ps step at three corners.
