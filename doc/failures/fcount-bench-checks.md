# fcount: testbench checks

## 1. Failure

The fcount testbench reported a failed measurement although every `meas` had succeeded, and later reported a wrong count when the count was exactly 125.

## 2. Cause

A bit was marked failed when its value was below 0, and a low output at a few microvolts below ground met that test. The expected count was compared with `<>` against a product of floating-point numbers.

## 3. Fix

A bit is marked failed only when its sentinel value (-1) is left, and counts are compared within half a count.
