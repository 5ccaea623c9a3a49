# doubler: internal node shorted to the hold_i port

## 1. Failure

Every transient of benches/blocks/doubler.sp stopped at the first time point with "timestep too small" on the hold cascode, and the operating point reported a self-heating NaN.

## 2. Cause

The emitter node of the hold cascode was labelled `hold_i`, the same name as the port. xschem joined the two, so the vdd-level control drove the emitter of an HBT directly.

## 3. Fix

Internal nodes of the hold path are named `hold_tail_i` and `hold_tail_q`. The netlist was checked for any internal label that matches a port name.
