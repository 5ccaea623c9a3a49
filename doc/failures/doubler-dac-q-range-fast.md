# doubler: 7-bit Q offset DAC short of 19 mV at fast

## 1. Failure

With the offset DACs widened to 7 bits, the Q path's range at the limiter input misses the 19 mV of 4 sigma of limiter and comparator offset at fast, while its step holds 0.15° at slow. The I path meets both at every corner.

The attempts are listed in the following table (benches/blocks/doubler.sp at each corner, schematic; the range is the crossing shift times the limiter input amplitude).

| Run | Change | Q step, tt / slow / fast | Q range, tt / slow / fast | I range, tt / slow / fast |
|---|---|---|---|---|
| 6-bit DAC, before the change | 6-bit ladder, injection 329 µm (I) and 164 µm (Q) | 0.121 / 0.142 / 0.107° (32 to 33) | ±9.0 / ±10.1 / ±8.1 mV | ±13.2 / ±11.5 / ±14.7 mV |
| dac-7bit-1 | 7-bit ladder, injection 145.3 µm (I) and 58.9 µm (Q), the step kept | 0.126 / 0.145 / 0.114° (mean) | ±18.7 / ±20.8 / ±17.2 mV | ±26.2 / ±22.9 / ±29.2 mV |
| dac-7bit-2 | Q injection 57.1 µm, rungs matched with their contacts | 0.128 / 0.148 / 0.116° (mean) | ±19.0 / ±21.2 / ±17.5 mV | ±26.2 / ±22.9 / ±29.2 mV |
| dac-8bit-1 | 8-bit ladder, injection 84.0 µm (I) and 25.3 µm (Q), 1.5 times the range | 0.097 / 0.111 / 0.089° (mean) | ±29.0 / ±31.9 / ±27.2 mV | ±39.1 / ±34.2 / ±43.7 mV |
| dac-8bit-2 | 8-bit ladder with the injection resistors of dac-7bit-2, tt only | 0.064° (mean) at tt | ±19.1 mV at tt | ±26.3 mV at tt |

A PMOS in triode was weighed as part of the Q injection resistance (W/L = 1 µm / 1 µm, gate at vss, source near the 0.9 V limiter bias, run dac-pmos-r). Against a rppd its resistance moves only from 0.88 times its tt value at fast to 1.15 times at slow, because the temperature of each corner works against its process, so it would have to carry about 73% of the injection resistance and swing by up to 0.4 V between the end codes.

## 2. Cause

The Q step in degrees spreads by 1.28 from fast to slow, while the I step spreads by 1.16. The DC that the ladder injects at the Q limiter's base is 1.27 times larger at fast than at slow (run dac-6bit-diag of the 6-bit DAC, one path moved at a time: 17.4 against 13.7 mV at code 0), but the CR branch gives the Q input a steeper crossing at fast (-40 °C, fast models), where a millivolt of DC moves the Q crossing by 0.20° against 0.33° at slow. A ladder of rppd scales every corner alike, so a step held at 0.15° at slow leaves 127 codes of 0.116° at fast, which is ±7.4° or ±17.5 mV at the Q input's 0.137 V.

## 3. Fix

An eighth ladder section with the same rppd legs and contact-matched rungs halves the step, and the injection resistors were lowered to 84.0 µm (I) and 25.3 µm (Q), so that each path, counted with the ladder's output resistance of one rung, carries 1.5 times the injection of the 7-bit DAC. In runs dac-8bit-1 the Q range is ±27.2 mV at fast and the largest step is 0.111° (Q, slow). With the 7-bit injection resistors kept (run dac-8bit-2), the eighth bit leaves the range as it was, because an R-2R ladder spans the same 0 to vdd at any length and only the step halves.
