# doubler: hold switch drain kicked above 1.32 V

## 1. Failure

`benches/blocks/doubler_step.sp` steps the doubler through a mode change, both hold releases and a polarity change while held, and logs the largest voltage across any two terminals of every sg13_lv device of the doubler. On the schematic of commit 33650c9 it read 1.379 V at tt and 1.623 V with fast models at 125 °C, vcc 1.575 V and vdd 1.26 V, against the 1.32 V rule. Both peaks belong to the hold switches of the limiter tails (XM27 for I, XM30 for Q), and both come within 0.2 ns of the hold bit rising. Every other device stays at or below 1.294 V at the hot fast crossing.

## 2. Cause

While a limiter runs, its hold switch is off and the emitters of its hold pair have no current. The node floats up to about a weak Vbe below the higher hold-pair base, which sits at 1.47 V with oi5 high at vcc 1.575 V. A diagnostic run of the same deck to 23 ns at the hot fast crossing read the node at 1.246 V before the hold. When hold_i rises, the gate-to-drain capacitance of the 80 µm switch lifts the floating drain by 0.35 V, to 1.600 V, for about 60 ps before the channel forms and the tail current pulls it down. The switch's drain then stands 1.60 V above its bulk.

## 3. Fix

A 0.5 pF cap_cmim from each hold pair's emitter node to ground was tried first. It cuts the kick to about a tenth, but with slow models at 125 °C and vcc 1.575 V the node already floats at 1.310 V before the hold, so the drain still reached 1.333 V (1.322 V with 1 pF). The proposed fix is therefore a bleed of 100 kΩ rppd (0.5 µm by 192 µm) from each hold pair's emitter node to ground, which holds the node at a Vbe below the higher hold base (0.87 V before the hold at both hot crossings). The bleed's 9 µA flows through the hold pair into one limiter load, a static 2.6 mV at the limiter output (about 0.3 mV at its input), which the offset calibration takes out. The fix has not been drawn into the schematic, because the doubler cell is being changed for the offset DAC. Runs of the same deck on copies of the netlist are given in the following table (34 ns runs read the I hold switch only).

| Netlist                             | Crossing                         | Run    | Peak      | Device |
|-------------------------------------|----------------------------------|--------|-----------|--------|
| schematic, commit 33650c9           | tt                               | whole  | 1.379 V   | XM30   |
| schematic, commit 33650c9           | fast models, 125 °C, 1.575 V     | whole  | 1.623 V   | XM30   |
| schematic, commit 33650c9           | fast models, -40 °C, 1.575 V     | whole  | 1.365 V   | XM30   |
| schematic, commit 33650c9           | slow models, 125 °C, 1.575 V     | whole  | 1.625 V   | XM30   |
| schematic, commit 33650c9           | slow models, -40 °C, 1.575 V     | whole  | 1.379 V   | XM27   |
| 0.5 pF on each node                 | fast models, 125 °C, 1.575 V     | whole  | 1.294 V   | XM2    |
| 0.5 pF on each node                 | slow models, 125 °C, 1.575 V     | whole  | 1.333 V   | XM27   |
| 1 pF on each node                   | slow models, 125 °C, 1.575 V     | 23 ns  | 1.322 V   | XM27   |
| 100 kΩ bleed on each node           | fast models, 125 °C, 1.575 V     | 34 ns  | 1.160 V   | XM27   |
| 100 kΩ bleed on each node           | slow models, 125 °C, 1.575 V     | 34 ns  | 1.113 V   | XM27   |
| 100 kΩ bleed on each node           | fast models, 125 °C, 1.575 V     | whole  | 1.294 V   | XM2    |
| 100 kΩ bleed on each node           | slow models, 125 °C, 1.575 V     | whole  | 1.302 V   | XM2    |
| 100 kΩ bleed on each node           | slow models, -40 °C, 1.575 V     | whole  | 1.313 V   | XM2    |

With the bleed the hold switches read at most 1.275 V at the three crossings over the whole run. XM2 is the gate of the bias switch on mode_b, where the kit buffer that drives the line in the deck overshoots vdd by 34 to 53 mV at the change to doubled mode. At slow models and -40 °C that leaves 7 mV to the rule, which depends on the logic's own driver and wire on mode_b rather than on the doubler.

## 4. Drawn fix

The bleed is drawn into the schematic (commit 7c80ec0) as `Ri_bleed` and `Rq_bleed`, 100 kΩ of rppd (0.5 µm by 192 µm) from `hold_tail_i` and `hold_tail_q` to ground. Each hold pair now has two unit devices a side (`doc/failures/doubler-hold-tail-cold.md`). Because the top code bit sets which hold device carries the bleed, each limiter also has a balance pair that draws the same current from the other load (`doc/failures/doubler-bleed-polarity-step.md`). The balance pair's emitter node has no switch on it. Runs of `benches/blocks/doubler_step.sp` on the schematic of that commit (run hold-2, `make corner-doubler_step@CORNER`) are given in the following table.

| Crossing                                      | Peak    | Device | Hold switches XM27, XM30 | Lower-pair gates, highest |
|-----------------------------------------------|---------|--------|--------------------------|---------------------------|
| tt                                            | 1.244 V | XM2    | 1.210, 1.211 V           | 1.186 V                   |
| fast models, 125 °C, 1.575 V (fast_hot)       | 1.294 V | XM2    | 1.269, 1.271 V           | 1.239 V                   |
| fast models, -40 °C, 1.575 V (fast)           | 1.304 V | XM2    | 1.271, 1.272 V           | 1.247 V                   |
| slow models, 125 °C, 1.575 V (slow_high)      | 1.302 V | XM2    | 1.270, 1.270 V           | 1.231 V                   |
| slow models, -40 °C, 1.575 V (slow_cold_high) | 1.313 V | XM2    | 1.272, 1.271 V           | 1.239 V                   |

Every sg13_lv device of the doubler stays at or below 1.32 V through every step. The highest peak is still XM2 at the change to doubled mode, from the kit buffer's overshoot on mode_b, as in section 3.
