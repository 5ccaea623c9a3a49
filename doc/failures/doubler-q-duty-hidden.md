# doubler: Q offset code invisible at the XOR output

## 1. Failure

With hold_i = 1, moving the Q offset code from 31 to 32 changed the averaged XOR output by 0.01 mV, against 0.75 mV per code for the I path with hold_q = 1 (benches/blocks/doubler.sp at the hold cases, offset codes changed). The Q path could not be calibrated from the XOR output, and the offset of the MOS lower pair could not be corrected at all.

## 2. Cause

The Q limiter reached the lower-pair gates only through coupling capacitors, which remove the mean of the Q waveform, and the mean carries the duty. The lower pair is not driven into full steering, so the averaged output follows the mean gate voltage, which the coupling held at gate_bias whatever the code.

## 3. Fix

A 50 kΩ resistor from each Q limiter output to its gate forms a divider with the 20 kΩ bias resistor beside the coupling capacitor. About 29% of the limiter's DC level now reaches the gate, while the edges still pass through the capacitor. The dummy load on the I limiter has the same resistors. The dividers set most of the gate level, so the replica resistor was reduced to 1 kΩ (XOR tail 0.24 V at tt and 0.20 V at 1.425 V and −40 °C). A first divider of 25 kΩ and 10 kΩ drew 83 µA from vcc in bypass mode, where the limiter outputs sit at vcc, and was doubled in value for 45 µA. With hold_i = 1 the averaged XOR output now moves by 0.31 mV per Q code, against 0.79 mV per I code with hold_q = 1.
