# pfd: ramp delay failed the lock sample at slow and fast

## 1. Failure

The first ramp delay used a 0.15/1.65 µm NMOS discharging a 14 fF cap_cmim. The pfd bench then read dirty_ref = 1 and dirty_fb = 1 at zero offset at both slow and fast, while tt was clean.

## 2. Cause

The ramp delay and the reset path scale differently over corners. The table below gives the sample delay against the time at which qu and qd clear, for the first ramp.

| Corner | Clear (ps) | Sample delay (ps) | Ratio |
|--------|-----------:|------------------:|------:|
| tt     | 786        | 1096              | 1.39  |
| slow   | 1117       | 2018              | 1.81  |
| fast   | 560        | 663               | 1.18  |

The long-channel device is limited by mobility, which falls faster with temperature than the current of the short-channel gates in the reset path. A minimum-length NMOS on a 9 x 9 µm cap_cmim came closer but still slowed by 1.66 at slow against 1.42 for the reset path, because the MIM capacitance follows its own corner (cap_wcs, cap_bcs) and not the gate oxide. That version first looked correct at slow only because its 0.5 µm recharge PMOS left the ramp at 1.02 V of 1.14 V before the next edge.

## 3. Fix

The ramp load is now the gate of the inverter that squares it (5.4/1 µm PMOS and 3.3/1 µm NMOS), and the cap_cmim is gone. The recharge PMOS is 2 µm wide and brings the ramp to 90 % of vdd within 0.46 ns at slow. The sample delay now scales by 1.45 at slow and 0.75 at fast, against 1.42 and 0.71 for the reset path, and the lock sample is clean at every corner.

This ramp was replaced by one that times the UP pulse itself (see pfd-sample-ramp-tail.md).
