# doubler: subharmonic set by the start of the bench

## 1. Failure

The first nominal run gave a 5 GHz subharmonic of −35 dBc at the output, measured between 3 and 5 ns, with no mismatch and the offset DAC at mid code.

## 2. Cause

The input couplings (3 ns at the follower bases, 9 ns at the split node) start from the operating point. A sine that starts at full amplitude charges them with a differential error of about A/(ωτ), which is still several hundred microvolts at the limiter inputs after 3 ns and shifts both crossings of each phase.

## 3. Fix

The CML stand-in in the bench raises its amplitude over the first nanosecond with a raised-cosine envelope. The subharmonic at the same settling time fell to −53 dBc, which is the residue of the half LSB at the mid offset code.
