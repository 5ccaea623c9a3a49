# doubler: offset DAC range short after the single-ended bits

## 1. Failure

The offset DAC was changed from six steered bits, each with its own inverter, to five switched sources on the p side, one steered MSB and a fixed 31-unit source on the n side. The limiter tail was steered between the run and hold paths by two switches in its drain. In benches/blocks/doubler.sp the step then read 0.139° (I) and 0.132° (Q) and the range 8.8° and 8.5°, against 0.142°, 0.144°, 9.4° and 9.0° before.

## 2. Cause

Two effects added. First, the steering switch took headroom from the tail (73 mV at 20 µm, 39 mV at 40 µm), so the limiter tail fell from 0.87 to 0.85 mA and the limiter swing fell by 5%. Second, the 2 µm MSB pair dropped 0.1 V, so the MSB unit ran at a lower drain voltage than the fixed n-side unit. At code 32 the DAC then gave +1.1 µA instead of +2.7 µA and at code 31 it gave −4.3 µA, an uneven mid-code step.

## 3. Fix

The steering switches are 80 µm (20 mV at 0.9 mA), and the DAC switches are sized for about 10 mV at their bit current (0.5 to 8 µm), so every source sees the same drain voltage as the fixed one. A larger limiter swing makes the crossing steeper, so the DAC tap was raised by 8% of its resistance (to 46% of the load for I and 50% for Q). The step is now 0.140° (I) and 0.141° (Q) and the range 9.1° and 8.7° at tt. Because the p-side bits are switched rather than steered, the DAC current is 170 µA at codes 0 and 32, as before, and rises by 5.4 µA a code above each of them, to 337 µA at codes 31 and 63.
