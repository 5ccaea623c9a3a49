# vcobuf: supply current above budget

## 1. Failure

The first buffer drew 1.10 mA from vcc at tt (vco bench), against its 1.0 mA budget.

## 2. Cause

The unit tail devices sink about 105 to 110 µA each at the drain voltages of the followers and the pair, and the pair bias divider adds 25 µA.

## 3. Fix

The CML tail went from six units to five, with the loads raised from 670 to 800 Ω to keep the swing. The buffer now draws 1.00 to 1.03 mA at tt, and its output swings 0.32 to 0.33 V per side into 40 fF.
