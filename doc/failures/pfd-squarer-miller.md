# pfd: ramp stalled at the squaring inverter at slow

## 1. Failure

With a 4/0.13 µm and 2/0.13 µm squaring inverter as the ramp load, the pfd bench at slow read dirty_ref = 0.65 V for a reference lead of 0.3 ns, and the flag only reached 0.73 V while UP was high.

## 2. Cause

The ramp is charged by a 0.15 µm PMOS. Near the threshold the wide squarer's gate-drain capacitance fed its own falling output back onto the ramp, which held the ramp near 0.65 V for about 150 ps. The squared output then fell slowly and was still falling when UP cleared.

## 3. Fix

The squarer is now 1.2/0.5 µm and 0.6/0.5 µm. Its gate area still loads the ramp, but its overlap capacitance is about a fifth, so the ramp crosses the threshold without a plateau. A lead of 0.3 ns now reads about 1.1 V at slow.
