# doubler: limiter tail under 0.2 V while held, slow and cold

## 1. Failure

`benches/blocks/doubler_headroom.sp` reads the drain of every tail source of the doubler (followers, both limiters, XOR, limiter bias) at mid codes and with each limiter held at both polarities. With slow models at -40 °C and vcc 1.425 V every tail keeps 0.2 V at mid codes, but with a limiter held at oi5 or oq5 low its tail source falls to 0.165 V (I) and 0.181 V (Q). The rule is at least 0.2 V on every tail. With fast models at 125 °C and 1.425 V the least tail is 0.308 V.

## 2. Cause

A held limiter sends its whole tail through one Nx=1 device of its hold pair. At polarity 0 the conducting device has its base on lim_bias, the same node as the input pair's common mode, but it carries 1.6 mA (I) or 1.2 mA (Q) alone, where the input pair at its crossing carries a quarter of that in each of four unit devices. The higher current density and the base resistance drop the emitter by about 60 mV against the running limiter. At polarity 1 the hold base sits above lim_bias and the tail keeps 0.27 V or more.

## 3. Fix

The proposed fix is a hold pair of unit instances in parallel, as in the input pairs, so that the held emitter sits close to the running one. The fix has not been drawn into the schematic, because the doubler cell is being changed for the offset DAC. Runs of the same deck on copies of the netlist are given in the following table (slow models, -40 °C, vcc 1.425 V).

| Netlist                                | I tail held at code 0 | Q tail held at code 0 | XOR tail, least |
|----------------------------------------|-----------------------|-----------------------|-----------------|
| schematic, commit 33650c9              | 0.165 V               | 0.181 V               | 0.206 V         |
| hold pairs of two unit devices a side  | 0.1997 V              | 0.211 V               | 0.206 V         |
| hold pairs of three unit devices a side| 0.215 V               | 0.224 V               | 0.207 V         |

Each added device loads the limiter output with its collector capacitance. A run of `benches/blocks/doubler_nodes.sp` at slow on the copy with three devices a side gave 0.221 V at 10 GHz into the outbuf input against 0.228 V on the schematic, and delayed the limiter outputs by 1.5° (I) and 2.8° (Q), which moves the XOR's zero by about three trim codes. The swing at slow is already short (listed as doubler_swing), so the fix is proposed together with the redesign of the lower pair (review finding D1), not on its own.

## 4. After the 8-bit offset DACs

With the 8-bit DACs the injection resistors fell to 84.0 um (I) and 25.3 um (Q), and each pulls its limiter input toward the ladder's mid level, about half of vdd. With slow models at -40 C and vcc 1.425 V, `lim_bias` reads 1.091 V against 1.147 V before, and the limiter tails keep 0.163 V (I) and 0.154 V (Q) at mid codes and 0.112 V with I held (`make corner-doubler_headroom@slow_cold`, schematic). At slow (125 C) the tails keep 0.247 V at mid codes and 0.190 V with I held at polarity 0. A return of the injection's common-mode current to the limiter inputs, or a ladder referred to the limiter bias, would remove the shift; neither is drawn yet.

## 5. Drawn fix

Two changes are drawn into the schematic (commit 7c80ec0). Each hold pair has two unit devices a side. Each injected node (`split_p`, `split_n`, `qbias_p`, `qbias_n`) has a return resistor of rppd from vcc, 47.8 µm (I) and 22.1 µm (Q) long and 0.5 µm wide, about 0.44 times the injection path's own resistance, so that at mid code it brings in about as much current as the injection draws toward vdd/2. The return resistors lie in parallel with the 3.0 kΩ bias resistors, so the injection resistors were shortened to 70.5 µm (I) and 12.1 µm (Q) to keep the DAC's step and range. A hold pair of three unit devices a side was drawn first (run hold-1), but its bleed made a step of 0.65° at code 128 (`doc/failures/doubler-bleed-polarity-step.md`). The balance pair that cures it adds one collector to each limiter output, so the hold pair was cut to two units and each output carries three unit collectors, as with three units alone.

The following table gives runs of `benches/blocks/doubler_headroom.sp` on the schematic of commit 7c80ec0 (run hold-2) as the least drain voltage at mid codes and, in parentheses, with either limiter held at either polarity.

| Tail source        | slow_cold        | slow             | fast_hot_low     |
|--------------------|------------------|------------------|------------------|
| followers          | 0.422 (0.421) V  | 0.542 (0.540) V  | 0.577 (0.573) V  |
| I limiter          | 0.261 (0.221) V  | 0.351 (0.307) V  | 0.416 (0.365) V  |
| Q limiter          | 0.269 (0.228) V  | 0.370 (0.321) V  | 0.420 (0.377) V  |
| XOR                | 0.209 (0.203) V  | 0.267 (0.260) V  | 0.371 (0.362) V  |
| limiter bias sink  | 0.319 (0.298) V  | 0.451 (0.428) V  | 0.501 (0.478) V  |
| lim_bias           | 1.178 V          | 1.152 V          | 1.184 V          |

Every tail keeps 0.2 V. The XOR tail is now the closest, with 3 mV to spare at slow_cold while the Q limiter is held at code 128. It lost about 10 mV against the 8-bit doubler before the change (0.219 V at mid codes and 0.214 V held, same deck at commit fabdb47), because the limiter tail sources there were starved of drain voltage and carried less current, which raised the limiter outputs and the lower pair's gates. With three-unit hold pairs and no balance pair (run hold-1) the same deck read 0.261 (0.236) V on I, 0.269 (0.242) V on Q and 0.210 (0.204) V on the XOR at slow_cold.
