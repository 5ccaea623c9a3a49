# doubler: XOR gate divider starves the lower pair

## 1. Failure

In the reworked doubler the gate bias replica and the hold switches of the XOR lower pair were replaced by a compensated divider from each Q limiter output (Ra 80 kΩ with 117 fF across it, Rb 125 kΩ with a 41 fF MIM and the gate). In benches/blocks/doubler.sp at tt the 10 GHz output was 0.127 V, the XOR tail sat at 0.16 V and the gates swung ±0.155 V against ±0.27 V at the limiter.

## 2. Cause

The divider held the gates at 0.61 of the limiter level (0.82 V), which left the 1.2 mA tail source in triode. The gate capacitance of the 16 µm pair was about 42 fF, not the 30 fF assumed, so together with the MIM it took the edge ratio down to 0.57. The lower pair therefore steered only part of the tail.

## 3. Fix

The MIM on the gate was removed and the divider raised to 0.68 (Ra 58.8 kΩ, Rb 125 kΩ), with Ca sized against the measured gate. At the slow corner the tail still fell to 0.18 V, so the pair was widened to 24 µm with Ca of 145 fF, which gives 0.21 V there. The I limiter dummy load follows with a 63 fF gate stand-in. With the output mux as load the 10 GHz output is now 0.20 V at tt, 0.12 V at the slow corner and 0.24 V at the fast corner.
