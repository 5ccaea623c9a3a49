# vco: varactor gates lag vtune at the loop bandwidth

## 1. Failure

Each varactor slice has its drain and source on vtune and its gate biased from a tap of the resistor ladder through an rppd of about 5 kohm. At 2 MHz the gates followed vtune by 11 to 20%, so the voltage across each slice lagged vtune by 6.0, 8.6, 10.0, 10.7 and 11.7 deg for slices 0 to 4 at tt and vtune 0.45 V, and by up to 16 deg at 0.15 V. The loop lost 9 to 11 deg of phase margin to it.

## 2. Cause

A gate sits between its varactor, which ties it to vtune, and a resistive path to AC ground through its gate resistor and its tap. The ladder had about 10 kohm a step and 20 uA, so the middle taps vb2 and vb3 looked back into more than 10 kohm, and the 0.29 pF on each tap is about 270 kohm at 2 MHz. Slices 0 to 3 lagged mostly in the taps. Slice 4 lagged mostly in its gate resistor. It carries 38 units on each gate against 8 or 10 in the others, behind the same 5 kohm, and its tap at 1.15 V keeps it inverted, at its largest capacitance, up to vtune of about 0.65 V. With the ladder at a fifth of its resistance alone, slices 0 to 3 fell to 1.7 to 3.1 deg while slice 4 still lagged by 6.8 deg.

## 3. Fix

The ladder keeps its resistor ratios, and so its tap voltages and the Kvco curve, with fifteen strips in each step (R25 to R30, m=15, 300 uA from vdd). The gate feed of slices 0 to 3 (R31 to R38) is 3 kohm, and that of slice 4 (R39, R40) is 700 ohm (w 1 um, l 2.47 um). At vtune 0.45 V the lag at 2 MHz is now at most 1.35 deg at tt, slow and fast, at most 1.6 deg at 0.3 V and at most 1.8 deg at 0.15 V.

A 2 kohm gate feed on slices 0 to 3 lowered the tank's parallel resistance at 5 GHz by 2.3 to 2.8% and the start-up gain from 3.15 to 3.11. At 3 kohm the tank loses 1.1 to 1.4%, and the 700 ohm on slice 4 costs about 0.1%, because its small coupling caps keep its gate swing low. The tuning node carries about 5.0 pF at 0.45 V and 2 MHz, against 4.8 pF before.

At tt the vco bench now reads a start-up gain of 3.13 at code 31 (3.15 before) and Kvco of 151.5, 153.8, 147.7, 112.8 and 52.8 MHz/V at vtune 0.3 to 0.9 V (151.9, 154.4, 149.7, 114.3 and 53.1 before). The lpf bench and benches/lpf_loop.py give 57.5 deg of phase margin with the gate lag at tt and nominal Kvco, against 49.0 deg on the previous netlist.
