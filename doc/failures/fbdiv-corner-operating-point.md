# fbdiv: no operating point at the corners

## 1. Failure

fbdiv_count.sp run at the slow, fast and fast-hot corners with a 6 GHz input stopped with `Transient op failed, timestep too small`, after gmin and source stepping had both failed. At tt the operating point was found only by source stepping. At the slow and cold corner the first transient step failed as well, even with `uic`. The same happened to cml2cmos.sp at the slow and cold corner, which holds no HBT.

## 2. Cause

At the operating point the input is balanced, so every CML latch sits at mid-swing, and the converter's self-biased inverters hold the CMOS clock near mid-supply. The flip-flops on that clock and the regenerative latches leave Newton iterations with several high-gain loops at once. The dynamic nodes of the div23 flip-flops float in DC, and when cold only picoamperes of leakage tie them.

## 3. Fix

The testbench sets .ic on the outputs of both div2 latches and holds the CMOS clocks, fb and f1g25 at 0 V for the operating point. Both testbenches that contain div23 add `.options rshunt=1e9`, which loads each node with 1 nA at 1 V. The operating point then converges at tt, slow, fast, fast-hot, and slow and cold, and each run counts 20 input cycles per fb period at 6 GHz. Any deck that contains fbdiv needs the same lines.
