# bias: error amplifier latched in a high-current state

## 1. Failure

The first operating point of the bias bench at tt settled with the mirror gates (pgate) at 0.21 V, va at 0.78 V, vb at 1.09 V and vbt at 0.77 V. iref_cp read 187 uA instead of 100 uA.

## 2. Cause

The amplifier tail (MA5) took its gate from vbt, so its current grew with the fault it had to correct. The 1 um wide mirror loads could not carry that current, the load diode fell to 0.19 V, and the input device on vb went into triode below its own source. The amplifier then pulled pgate down instead of up.

## 3. Fix

The tail is a long device (w 1 um, l 2 um, about 4 uA), so it changes little with vbt. The loads are 4 um by 4 um and the input pair 8 um by 2 um, which keeps the input range above vb in every state reached during start-up. The start-up transient at -40, 27 and 125 C now ends at vbt 0.51 V.
