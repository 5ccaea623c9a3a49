# doubler: hold switch drain kicked above 1.32 V

## 1. Failure

`benches/blocks/doubler_step.sp` steps the doubler through a mode change, both hold releases and a polarity change while held, and logs the largest voltage across any two terminals of every sg13_lv device of the doubler. On the schematic of commit 33650c9 it read 1.379 V at tt and 1.623 V with fast models at 125 °C, vcc 1.575 V and vdd 1.26 V, against the 1.32 V rule. Both peaks belong to the hold switches of the limiter tails (XM27 for I, XM30 for Q), and both come within 0.2 ns of the hold bit rising. Every other device stays at or below 1.294 V at the hot fast crossing.

## 2. Cause

While a limiter runs, its hold switch is off and the emitters of its hold pair have no current. The node floats up to about a weak Vbe below the higher hold-pair base, which sits at 1.47 V with oi5 high at vcc 1.575 V. A diagnostic run of the same deck to 23 ns at the hot fast crossing read the node at 1.246 V before the hold. When hold_i rises, the gate-to-drain capacitance of the 80 µm switch lifts the floating drain by 0.35 V, to 1.600 V, for about 60 ps before the channel forms and the tail current pulls it down. The switch's drain then stands 1.60 V above its bulk.

## 3. Fix

The proposed fix is a 0.5 pF cap_cmim (18.3 µm square) from each hold pair's emitter node to ground, which cuts the kick to about a tenth and adds no MOSFET. The tail current discharges it to the held level in about 0.3 ns. The fix has not been drawn into the schematic, because the doubler cell is being changed for the offset DAC. A run of the same deck on a copy of the netlist with the two capacitors is given below.

| Netlist                         | Crossing                         | Peak     | Device     |
|---------------------------------|----------------------------------|----------|------------|
| schematic, commit 33650c9       | tt                               | 1.379 V  | XM30       |
| schematic, commit 33650c9       | fast models, 125 °C, 1.575 V     | 1.623 V  | XM30       |
| copy with 0.5 pF on each node   | fast models, 125 °C, 1.575 V     | 1.294 V  | XM2        |

With the capacitors the hold switches read 1.284 V (XM27) and 1.285 V (XM30). The peak of the copy is then XM2, the gate of the bias switch on mode_b, at the change to doubled mode, where the kit buffer that drives the line overshoots vdd by about 35 mV.
