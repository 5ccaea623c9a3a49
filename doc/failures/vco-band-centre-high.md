# vco: first cut oscillated at 7.15 GHz

## 1. Failure

The first schematic ran at 7.15 GHz at code 15 and vtune 0.6 V in a bare transient (coil Q 10, no buffers), against a target of 5.0 GHz. Codes 0 and 31 gave 9.40 and 5.84 GHz at the rails.

## 2. Cause

The sizing assumed about 1.2 pF per side of device, bank and wiring load at code 0. The transistors, the off bank and the varactor slices together came to about 0.72 pF per side, so the 0.8 nH coil resonated far above the band.

## 3. Fix

A fixed cap_cmim across the tank makes up the difference. It is sized last, after every other change to the tank, so that code 15 at vtune 0.45 V reads 5.00 GHz. The final value is 0.56 pF (19.27 µm square), and the vco bench reads 4.998 GHz there at tt.
