# doubler: quadrature trim without effect after the switch change

## 1. Failure

To save the five control inverters and half the switches, each trim bit was first changed to one NMOS between its p and n plates. In benches/blocks/doubler.sp the network phase then read 70.3° at trim code 0 and 69.9° at code 31, against 66.6° and 85.1° before, and the averaged XOR output stayed near −27 mV at every code.

## 2. Cause

A switch between two plates has no DC path at its source and drain other than the junctions. Gate leakage set both plates of an enabled bit at 1.09 V, close to the gate level, so no switch was on in either bank.

A 100 kΩ rppd from each plate to vss mended the bias but not the figures. At code 0 the disabled I bank loaded the lag node (iphase) through the resistors and the network read 71.5° instead of 66.6°. The same resistors on the Q plates cost 1.2° at code 31, where the Q bank is disabled.

## 3. Fix

The I bank keeps its grounded NMOS switches on t0 to t4. The Q bank uses grounded PMOS switches to vdd, driven by the same bits, so t low enables it without an inverter and no bias resistor is needed. Disabled Q plates rest at vdd through the well junction. The PMOS unit is 1.2 µm in two fingers, which gives about the resistance of the 0.5 µm NMOS unit and halves its drain junction. The network now reads 66.8° at code 0, 84.8° at code 31 and 77.1° at code 16.
