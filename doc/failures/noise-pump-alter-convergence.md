# noise: pump operating point after an alter

## 1. Failure

A single pump deck took the operating point with both switches off, changed the switch drive with `alter` and ran `noise` with both switches on. The noise analysis stopped with "Too many iterations without convergence".

## 2. Cause

The operating point with both switches on was started from the solution with both off, where the replica amplifier and the dummy branch sit far from their on-state levels.

## 3. Fix

Each switch state has its own deck, which finds its operating point from the start. The states run side by side.
