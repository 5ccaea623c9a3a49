# vco: Kvco falls above vtune 0.75 V

## 1. Failure

At tt and code 15 the vco bench reads Kvco of 152, 156 and 150 MHz/V at vtune 0.3, 0.45 and 0.6 V, but 114 MHz/V at 0.75 V and 53 MHz/V at 0.9 V. Architecture §4 and design review R3 ask for ±15% over 0.3 to 0.9 V. The edge also moves with temperature: at the slow process and −40 °C, Kvco at 0.75 V is 59 MHz/V, while at the fast process and 125 °C it is 140 MHz/V.

## 2. Cause

Each varactor slice has its source and drain on vtune and its bulk on vss, so vtune is also the source-to-bulk bias. The body effect moves the inversion edge of the gate by about 1.17 V for each volt of vtune. An edge at vtune 0.9 V would need a gate bias near 1.45 V. The gate-to-bulk voltage of an sg13_lv device must stay under 1.32 V peak, and the gate also carries the tank swing through its coupling cap, so the top slice cannot be biased above about 1.15 V (1.21 V at the fast corner). No slice can therefore invert much above vtune 0.8 V. Exchanging gate and source roles gives a falling frequency with vtune, which the band order and the loop polarity do not allow.

## 3. Fix

The five slices were placed so that Kvco is flat where the device limit allows. Over vtune 0.15 to 0.75 V the slope between 0.15 V steps stays within 145 to 155 MHz/V at tt, and the steepest point is near 0.45 V, which is the recommended vpreset. The loop sees this window if the preset is 0.45 V instead of vdd/2. The 0.3 to 0.9 V aim stays open. A PMOS slice with source, drain and well on the coupled node has no body effect and could reach higher, but it is outside the device choice of the architecture and was not simulated.
