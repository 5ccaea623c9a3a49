# doubler: R-2R offset ladder uneven at its middle code

## 1. Failure

Worked for the 7-bit offset ladder with the kit's rppd model, legs of 76.92 µm and rungs of exactly half that made the step from code 63 to 64 1.14 times the mean step (1.07 times in the 6-bit ladder). At the slow corner's Q mean step of 0.148° that one step would have been about 0.17°, over the 0.15° rule. The doubler block bench read only the step from the middle code to the next, which does not show it.

## 2. Cause

Every rppd carries 70 Ω of contact resistance at each end (35 µΩ·m over 0.5 µm), the same for a 2R leg and an R rung. A rung of half the leg's length is therefore more than half the leg's resistance, and the error builds up along the ladder to the top bit.

## 3. Fix

The rungs are 38.32 µm, 0.14 µm short of half a leg, so that R and 2R match with their contacts. The block bench now also reads the step from code 63 to 64. In runs dac-7bit-2 it is 0.132°, 0.143° and 0.129° on I and 0.123°, 0.144° and 0.113° on Q (tt, slow, fast), within 4% of the mean step. With the eighth section of the 8-bit ladder (runs dac-8bit-1) the step from code 127 to 128 is 0.097°, 0.104° and 0.097° on I and 0.091°, 0.103° and 0.083° on Q (tt, slow, fast), within 8% of the mean step.
