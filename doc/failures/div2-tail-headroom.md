# div2: tail source squeezed by the clock switches

## 1. Failure

In the first div2 the clock reached the tail switch gates through a divider that set their bias at 0.65 of the clock common mode, and the switches were 6 µm wide. At 5 GHz and tt the tail node sat at 0.16 to 0.21 V, below the 0.2 V that the unit tail device needs, and the emitters of the sense pair floated up to 0.56 V. Each latch drew 0.52 mA instead of 0.6 mA, and the cell had no margin left for the slow corner.

## 2. Cause

With the gates at about 0.85 V high and 0.68 V low, the switch that is on had too little overdrive and ran saturated. Most of the emitter voltage was dropped across the switch instead of the tail device.

## 3. Fix

The divider now sets the gates at 0.71 of the clock common mode (16 kΩ over 40 kΩ of rhigh) and the switches are 12 µm wide. The on switch runs in triode with about 60 mV across it, and the tail node sits at 0.29 to 0.36 V at tt and above 0.26 V at the slow corner. The tail was then cut to 0.5 mA a latch.
