# fbdiv: input cycles miscounted at the slow corner

## 1. Failure

fbdiv_count.sp at the slow corner printed 15 input cycles per fb period for P = 00, 19 to 20 for P = 01 and 23 for P = 10, although the fb periods were 3.200, 4.000 and 4.800 ns at 5 GHz, that is 16, 20 and 24 cycles.

## 2. Cause

The testbench counted rising input crossings between two rising fb edges. At the slow corner the delay from the input to fb was 500 ps, two and a half input periods, so every fb edge fell on a rising input crossing and the crossing at one end of the window was counted or missed by a fraction of a picosecond.

## 3. Fix

The counting window keeps its length but is moved to start half an input period before the first rising crossing after the fb edge, so no crossing lies near its ends at any delay.
