# bias: iref_cp followed the pump's diode voltage

## 1. Failure

When the bench's reference diode was made the same as the pump's (w 80 um, l 1 um), iref_cp read 117 uA at tt instead of the 100 uA measured with a smaller diode.

## 2. Cause

The pump reference sink was a CML tail unit (l 0.3 um) with its gate at vbt. Its current rose steeply from the 0.53 V of the vbt diode to the 0.65 V drain set by the pump's diode. The core also ran at 23 uA instead of 20 uA, which the smaller diode had hidden.

## 3. Fix

iref_cp now comes from its own long-channel mirror (MC1 and MC2, l 2 um) fed by a 20 uA copy of the core, and the core resistors were rescaled to 20 uA. iref_cp reads 101 uA at tt and stays within 0.2 uA from -40 to 125 C.
