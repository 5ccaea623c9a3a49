# bias: start-up settles in 32 to 49 ns

## 1. Failure

After a 3 ns supply ramp, benches/blocks/bias.sp (schematic) takes 32.7 ns at tt, 48.8 ns at slow and 31.8 ns at fast until vbt, iref_cp and vpreset stay within 1% of their end values. After a 100 ns ramp it takes 15.4, 32.2 and 9.6 ns. The aim is below 15 ns at every corner after the 3 ns ramp, so that the core decks spend fewer time points on start-up.

## 2. Cause

Waveforms at tt show three steps. The gate capacitance of the mirrors couples pgate up to about 0.75 V during the ramp. The kick then pulls pgate to 0.47 V, about 150 mV below its end value of 0.62 V, and holds it there until Q3 clears the kick near 9.5 ns, when the core current already stands at 1.9 times its end value. The amplifier then raises pgate at about 15 mV/ns (5 mV/ns at slow) with its inputs 50 to 90 mV apart, overshoots by about 10 mV near 25 ns, and iref_cp dips to 96 uA before it settles. Both the recovery rate and the damping of the bandgap loop therefore set the time, not the kick alone.

## 3. Attempts

Each variant below was simulated on a copy of the netlist in the bias bench, at the 3 ns ramp. None reached 15 ns, and the schematic is unchanged.

| Change | tt (ns) | slow (ns) | fast (ns) |
|---|---|---|---|
| none | 32.7 | 48.8 | 31.8 |
| amplifier tail 3 times (MA5 w 12 um) | 43.7 | 42.0 | 54.4 |
| CC 0.025 pF | 32.6 | 45.2 | 36.2 |
| CC 0.2 pF | 32.2 | 52.0 | 31.3 |
| CC 0.4 pF | 31.1 | 63.5 | 24.9 |
| weaker kick (MS w 0.3 um, l 1 um) | 35.4 | 49.9 | 33.0 |
| mirrors w 2 um, l 0.5 um | 47.6 | 38.8 | 128.0 |
| Q3 Nx 4 | 32.9 | 47.8 | 31.4 |
| Q3 Nx 4 and tail 2 times | 37.8 | 36.5 | 35.0 |
| Q3 Nx 8 and MS w 1 um | 32.2 | 48.6 | 31.3 |
| 5 kohm rppd between the core gates and the output mirror gates | 25.7 | 42.3 | 21.1 |
| 20 kohm in the same place | 80.9 | 104.8 | 78.4 |
| tail 2 times and CC 0.4 pF | 30.0 | 46.7 | 33.6 |
| tail 2 times and input pair 16 um | 69.1 | 58.4 | 85.2 |

A larger tail lets pgate recover faster but leaves the loop underdamped. At tt with three times the tail, the core current dips after the first overshoot far enough for Q3 to let the kick return near 25 ns. A larger tail also moves iref_cp and vpreset by 3 to 5%, through the amplifier's systematic offset.

## 4. Next steps

The loop needs its compensation designed for a settled step of the size the kick leaves, for example a kick that stops at the core current rather than at Q1's conduction, together with a faster amplifier and a zero on pgate. This has not been tried.
