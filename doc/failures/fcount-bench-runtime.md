# fcount: testbench runtime

## 1. Failure

The first fcount testbench ran 122 ns with `tran 2p` and saved every node. It had used 12 CPU minutes and 600 MB and was still running when it was stopped.

## 2. Cause

A print step of 2 ps also caps the internal step at 2 ps, which is far finer than the 30 ps clock edges need, and the standard cells add many internal nodes to the saved data.

## 3. Fix

The testbench saves only the counter outputs, the clock, en and the supply current, and runs `tran 10p`. One frequency now takes about 3 minutes and reads the same count as before (125 at 1.25 GHz).
