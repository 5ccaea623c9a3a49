# bias: start-up stopped in the resistor-only state

## 1. Failure

With the first start-up circuit, which cleared its kick once vbt was up, the supply-ramp transient of the bias bench ended at vbt 0.39 V and vpreset 0.13 V at tt. A temperature sweep from that state stayed at a core current near 10 uA.

## 2. Cause

The current-mode bandgap has a continuum of states below about Vbe/RCA in which Q1 and Q2 are both off. Both branches are then the equal resistors RCA and RCB, va equals vb at any current, and the amplifier holds whatever current it finds. vbt was already 0.39 V there, enough for MS2 to clear the kick.

## 3. Fix

Q3 copies Q1 with its base on va and its collector held at a PMOS diode (MS4), so it never saturates and never loads va. Its current is mirrored (MS5) against a weak pull-down (MS6, about 3 uA), and the kick stays on until Q1 conducts. Start-up now ends in the intended state at -40, 27 and 125 C and at the slow and fast corners.
