# lpf: filter drawn for 0.3 pF on the tuning node

## 1. Failure

The filter (R1 9.03 kohm, C1 44.7 pF, C2 1.40 pF, R3 2.65 kohm, C3 0.70 pF) was sized for 0.3 pF of varactor on vtune. With the oscillator netlist on vtune the loop crossed at 1.56 to 1.66 MHz with 42 to 45° of phase margin, and as low as 1.31 MHz over Kvco ±15% and rppd and cap_cmim ±10%. Phase margin failed at every corner and the lower bandwidth limit failed at low Kvco.

## 2. Cause

Every bank slice of the oscillator has its source and drain on vtune, so the whole bank hangs on the tuning node. At 0.45 V and code 15 the node carries 5.0 pF at 100 kHz, 4.8 pF at 2 MHz and 2.0 pF at 250 MHz. About 3 pF of it sits behind the 5 kohm gate bias of each slice.

The shunt capacitance also bounds what any passive filter can reach. The current into the tuning node is at most the pump current, so the open-loop gain at 2 MHz is at most Icp·Kvco/(N·ω²·Ct), about 2 with 200 µA, 150 MHz/V and 4.8 pF. With a single resistor in front of 4.8 pF and C1 taken as infinite, the phase margin at 2 MHz is then at most about 60°. With the gate-bias resistance in the load and C1 at 60 pF, the best that a random search over all five values found was 41° at 2.05 MHz (55.6° with C1 unlimited). With Icp doubled the same search found 52° at 2.05 MHz.

## 3. Fix

The filter was sized against the admittance of the oscillator netlist at tt, slow and fast, for the largest worst-case phase margin that keeps the bandwidth within 1.5 to 2.5 MHz over Kvco ±15% and rppd and cap_cmim ±10%, with C1 at most 60 pF. R1 is now 11.4 kohm, C1 59.6 pF, C2 1.03 pF, R3 1.89 kohm and C3 0.28 pF. The lpf bench loads vtune with the oscillator netlist and reads 1.83 MHz and 45.4° at tt and 150 MHz/V, and 1.52 to 2.13 MHz with 41.5 to 48.4° at tt, slow and fast over Kvco ±15%. The 60° aim at 2 MHz stays open. It needs less capacitance on the tuning node or more pump current.
