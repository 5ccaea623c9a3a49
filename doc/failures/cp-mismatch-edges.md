# cp: UP and DN currents apart at the ends of the tuning range

## 1. Failure

With plain mirrors for both currents, the pump bench read an UP and DN mismatch of 6.8% at 0.3 V and -7.3% at 0.9 V, and the net charge for equal 100 ps pulses was 2.7 fC at 0.3 V and -4.7 fC at 0.9 V (a static offset of -14 and 23 ps).

## 2. Cause

The DN switch (w 2 um) dropped 0.26 V at 200 uA, far more than the 40 mV first assumed, because its source sits well above ground and the body effect raises its threshold. The source at 0.9 V and the sink at 0.3 V are then in triode, and the l = 1 um sink also changes by about 4% for every 0.1 V of drain voltage.

## 3. Fix

A half-scale replica of the source, both switches and the sink is held at the output voltage by an amplifier (MB1 to MB14) that sets the gate of every sink. The sinks therefore carry exactly the current the source delivers at that voltage. The switches were doubled (UP 8 um, DN 4 um) to give back some headroom. The mismatch is now within 0.4% from 0.3 to 0.9 V at tt and within 1.1% at the slow and fast corners. The net charge at tt is 0.39, -0.33 and -2.3 fC at 0.3, 0.6 and 0.9 V.

The replica loop was removed when the pump was redrawn with cascoded sinks (see cp-sink-output-conductance.md).
