# dutycmp: sign-off bench time-out

## 1. Failure

The first dutycmp testbench (benches/dutycmp.sp) did not finish within the bench's 10-minute limit at tt, so neither dutycmp.vmax_lv nor dutycmp.decisions_ok was measured.

## 2. Cause

The average had two poles of about 12 ns, and the bench ran two transients of 600 ns, each starting from the operating point with the 10 GHz source at its low level. Every 25 ps edge of the 10 GHz stand-in forces short time steps, and 1.2 µs of it at a 2 ps maximum step took about 1.1 s of CPU time per nanosecond simulated.

## 3. Fix

The poles were shortened to about 6 ns (49 kΩ with 100 fF) and 8 ns (5 kΩ and the follower with 1 pF). The ripple left at 5 GHz is still under 10 µV. The first pole is started at the input's mean with `.ic`, the maximum step was raised to 10 ps so that the step control places the points at the edges, and each transient was cut to 200 ns with the swap at 100 ns. The average settles to within 0.05 mV in about 40 ns at tt.
