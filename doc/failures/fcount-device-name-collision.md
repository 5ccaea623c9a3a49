# fcount: device names shared by the gate and the bits

## 1. Failure

The first netlist of the new prescaler schematic held 54 devices instead of 56, and the connectivity check found clk, enable_n and q1 merged into one net.

## 2. Cause

The clock gate used the names MG1 to MG3 and ME1 to ME2, and the clear devices and output pull-ups of the bits used MG0 to MG4 and ME0 to ME4. xschem wrote each name once, so the later device replaced the earlier one.

## 3. Fix

The gate devices are MS1, MS2 and MH1 to MH3. The netlist now holds 40 MOSFETs and 16 wire loads, and every device connects as drawn.
