# doubler: hold_q leaves the XOR output at zero

## 1. Failure

With hold_q = 1 in benches/blocks/doubler.sp the Q limiter output was static (0.34 V differential), but the XOR output swung only 4 mV peak instead of the expected 5 GHz square wave of the I phase. Calibration of the I path from the averaged XOR output would have read nothing.

## 2. Cause

The Q limiter reached the gates of the XOR lower pair only through coupling capacitors (the gates sit near 0.9 V, the limiter output near 1.3 V). A static limiter output did not pass the coupling, so both gates settled at gate_bias and the lower pair split the tail evenly.

## 3. Fix

While hold_q is asserted, a PMOS switch (2 µm) pulls xor_gate_p to vdd and an NMOS switch (1 µm) pulls xor_gate_n to vss. An always-off copy of each switch sits on the other gate, so the two gates are loaded alike in normal operation.

A first attempt used only the NMOS switch on xor_gate_n. It drew 86 µA through the 10 kΩ bias resistor, more than the replica supplies (about 40 µA), so gate_bias fell, both gates went low and the XOR tail collapsed (tail node 4 mV, output stuck at vcc). With xor_gate_p held at vdd the fall of gate_bias during hold does no harm, and the lower pair steers the whole tail. The output with hold_q = 1 is now a 5 GHz square wave of 0.39 V peak differential.
