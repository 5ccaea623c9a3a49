# pfd: bench lost the first feedback edge behind rst

## 1. Failure

After rst was added to the bench, the case with the feedback 1 ns early read a 168 ps DN pulse and an UP pulse that had started before the window, as if the reference led by 3 ns.

## 2. Cause

With the first reference edge at 1 ns, a lead of -1 ns put the first feedback edge at 0 ns, while rst was still high. The phase detector ignored it, took the next reference edge as the first, and stayed in that state, as a tri-state detector does.

## 3. Fix

The clocks start at 2 ns, so every first edge comes after rst has fallen. The pulses are read at the third reference edge (10 ns), once the pump has settled, because the second edge still read pulses about 20 ps different.
