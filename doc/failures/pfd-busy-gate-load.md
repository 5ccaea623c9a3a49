# pfd: lock-sample gate shortened the UP and DN pulses

## 1. Failure

With the lock samples taken from a kit nand2 on the free Q_N outputs of the phase flip-flops, the pfd bench read minimum pulses of 521 ps (UP) and 520 ps (DN) at zero offset, against 533 ps and 530 ps with the kit or2 on qu and qd.

## 2. Cause

Removing the or2 took its gate load off qu and qd, which made the reset path about 12 ps faster. The pump was sized against the longer pulses.

## 3. Fix

The NOR of qu and qd was moved into the input stage of each sample flip-flop (three PMOS in series and two NMOS in parallel). The load on qu and qd is again a few gates of similar size, and the pulses read 535 ps and 532 ps.

The compact phase detector replaced the kit flip-flops and this sample gate.
