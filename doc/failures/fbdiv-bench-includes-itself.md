# fbdiv: block testbench includes itself

## 1. Failure

The first feedback divider testbench, benches/blocks/fbdiv.sp, ended in a segmentation fault before printing anything, both in a 2 ns run and in a full run.

## 2. Cause

The block run folder searches benches/blocks before spice, so `.include fbdiv.sp` found the testbench instead of spice/fbdiv.sp and ngspice recursed.

## 3. Fix

The testbench is benches/blocks/fbdiv_count.sp and runs as `make block-fbdiv_count`. No block testbench may share its name with a file in spice.
