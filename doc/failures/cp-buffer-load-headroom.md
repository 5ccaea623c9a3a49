# cp: dummy buffer stalled at 0.9 V

## 1. Failure

With an NMOS-input five-transistor buffer and a PMOS mirror load of w 8 um, l 2 um, the dummy node stood at 0.69 V with out at 0.9 V, and the buffer sourced only 24 uA of its 50 uA tail.

## 2. Cause

The load needed 0.74 V of source-gate voltage, so the drain of the input device on the out side sat at 0.47 V, just above the tail node, and that device ran in triode without gain.

## 3. Fix

The mirror load is w 32 um, l 1 um (MA3, MA4), which brings its source-gate voltage to about 0.6 V. The dummy error is now 17, 10, 3 and -16 mV at 0.3, 0.45, 0.6 and 0.9 V at tt.
