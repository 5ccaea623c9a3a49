# cp: PMOS reference diode out of headroom

## 1. Failure

The first operating point of the pump bench put iref_cp at 0.14 V, and the pump delivered 137 to 168 uA instead of 200 uA.

## 2. Cause

The PMOS mirror unit (w 5 um, l 1 um) needed 1.06 V of source-gate voltage for 100 uA, so the reference diode left no drain voltage for the bias cell's sink.

## 3. Fix

The PMOS unit is w 80 um, l 1 um and the NMOS unit w 20 um, l 1 um. The diode sits at about 0.6 V, and the sources saturate within 0.15 V, which brought the mismatch at 0.3 and 0.9 V from 9.5% (with a 40 um unit) down to 7%.

The mirror units are now w 320 um, l 4 um for the PMOS and w 40 um, l 2 um with a cascode for the NMOS (see cp-sink-output-conductance.md).
