# bypass: input shunt loads the doubler's vcobuf

## 1. Failure

In the core the bypass stage hangs on the same vcobuf output as the doubler. Its input shunt, on in doubled mode, loaded the buffer with about 1.2 kΩ differential against the buffer's 1.9 kΩ, so 182 mV peak differential reached the doubler instead of 341 mV.

## 2. Cause

The shunt isolated the off stage by shorting its bases together behind 500 Ω series resistors. Those resistors and the shunt form a resistive load across the vcobuf output whenever the stage is off, which is exactly when the doubler needs the drive.

## 3. Fix

The series resistors and the shunt are gone. The pair's bases sit on the vcobuf output directly, so the off stage presents only its junctions. A diode-connected HBT from each input to the opposite output cancels the collector-base capacitance of the pair. The gate of the tail is switched between vbt and vss as before. In benches/blocks/doubler.sp the 5 GHz at the stage output in doubled mode is 0.17 to 0.40 mV over the corners, and the stage draws 1.03 to 1.09 mA in bypass mode only, with 5 MOSFETs.
