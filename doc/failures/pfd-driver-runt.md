# pfd: UP reached only 0.95 V at the minimum pulse

## 1. Failure

The first drivers matched the delay of up to that of up_b with a 5 µm rppd (about 2.6 kΩ) in front of a 4/2 µm inverter. At tt the minimum UP pulse reached only 0.95 V and measured 150 ps at mid-rail, against 185 ps for DN. Changing the resistor by 2 kΩ moved the crossing of up and up_b by 30 ps.

## 2. Cause

The dummy switch gate and its wire load up with roughly 50 fF, more than the estimate from the gate area alone. The RC at the inverter input then gave edges as long as half the pulse, so the pulse never settled at the top.

## 3. Fix

The up and up_b inverters are now 10/5 µm and 10/6 µm with a 2 µm rppd, and the first up_b stage is 5/3 µm. The pfd bench now reads minimum pulses of 177 ps (UP) and 195 ps (DN) at tt, and each pair crosses within 11 ps at tt and fast and within 23 ps at slow.
