# cp: replica amplifier ran out of output range at 0.9 V

## 1. Failure

The first replica loop left a mismatch of -4.1% at 0.9 V in the pump bench, and the replica node stood at 0.69 V instead of 0.9 V.

## 2. Cause

The amplifier's NMOS half was a five-transistor stage, whose output cannot fall below its tail node. At 0.9 V of common mode the tail sat at 0.41 V, which was also the sink gate voltage the loop needed, so the loop stalled. A narrower sink unit (w 5 um) raised the gate to 0.59 V but still left -1.3%.

## 3. Fix

The NMOS half has a folded output through two PMOS mirrors and an NMOS mirror (MB3, MB4, MB11 to MB14), so its output swings from about 0.1 V to 1.1 V whatever the common mode. The loop then closed from 0.25 V to 0.95 V at tt.

At the slow corner (vdd 1.14 V, 125 C) the same limits returned at both ends, with 4.5% at 0.9 V and 5.0% at 0.3 V. The PMOS half got the same folded output (MB15 to MB18), the NMOS pair was narrowed to 2 um so that its tail sits lower, and its PMOS diodes were widened to 8 um so that the pair keeps 0.2 V across it at 0.9 V. The mismatch at the slow corner is now 0.49% at 0.9 V and -0.19% at 0.3 V.

The replica amplifier was removed when the pump was redrawn with cascoded sinks (see cp-sink-output-conductance.md).
