# dutycmp: lv device voltage above 1.32 V

## 1. Failure

The dutycmp testbench (benches/dutycmp.sp) read vmax_lv = 1.325 V at tt in the first design, against the 1.32 V limit of dutycmp.vmax_lv. A 40 ns run of the next version at the fast corner read 1.355 V, and after the hold latch was rebuilt, the full fast run still read 1.323 V. Every sg13_lv device in the cell sits on the vdd side of the level shift, so these were switching overshoots and not DC levels.

## 2. Cause

Three kinds of node were kicked past the rails by the capacitance of a fast edge.

| Node | Peak | Cause |
|---|---|---|
| series node of the NOR hold latch | 0.125 V above vdd at tt | floats while its upper PMOS is off and follows the gate of the lower PMOS as it rises |
| StrongARM latch nodes | 95 mV below ground at fast | the losing node is pulled down through the cross-coupled gates as the winning node resets |
| swap_b | 63 mV above vdd at fast | the 30 ps swap edge on the thick-oxide swap gates kicked the mux nodes 150 mV, and the swap inverter's Miller bump added to it |

## 3. Fix

The NOR latch was replaced by NMOS set and reset devices over a keeper with weak pull-ups and strong pull-downs, which has no series node. The latch devices were halved, the resets of the intermediate nodes were removed (they are cleared through the latch PMOS), and the clock inverter was made weak. Each latch and hold node got 10 fF of cap_cmim. The swap and select inputs pass through 20 kΩ of rppd, which gives the gates edges of about 200 ps, and the decode gates were reduced to minimum size. The full bench then read 1.237 V at tt, 1.300 V at fast and 1.174 V at slow.
