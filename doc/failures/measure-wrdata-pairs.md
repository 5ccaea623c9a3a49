# measure: wrong columns in the paired wrdata layout

## 1. Failure

`read_wrdata` raised an IndexError on every file written without `wr_singlescale` (a time column in front of each vector). tests/test_measure.py caught it in `test_read_paired_scale` and `test_read_ngspice_output`.

## 2. Cause

In the paired layout the header repeats the scale name, and the value column k carries the name in header column k. The reader took column k + 1, one to the right.

## 3. Fix

The value is read from column k. Both tests pass, and the ngspice round trip gives identical vectors in both layouts.
