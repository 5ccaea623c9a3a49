# dutycmp: swapped decisions wrong at the slow corner

## 1. Failure

With the 19-MOSFET comparator, benches/dutycmp.sp read decisions_ok = 1 at tt and fast, but 0 at slow. At slow both duty signs gave the straight decision in both swap states, so the swap did not take effect within the 80 ns before the swapped reads.

## 2. Cause

The crossed switches were NMOS with their bodies on vss. They pass the follower level, which sits near 0.675 V at slow, so their gate drive is 0.46 V less a threshold raised by 0.675 V of source-body bias. An operating point of one switch at that level with 10 mV across it gave 127 kohm at slow, 37 kohm at tt and 9.6 kohm at fast, against 3.9 kohm for the 2 um PMOS straight switch at slow. With the 1 pF second pole the swapped difference crossed over with a time constant near 160 ns. In the transient at slow, the comparator input still read +0.23 mV of the original +1.65 mV at 195 ns, 95 ns after the swap.

## 3. Fix

All four switches are 2 um PMOS on their own wells, matched to one another. The crossed pair takes swap_b from a minimum inverter inside the cell, fed from the slowed swap, so the port list stays `dutycmp xp xn swap clk dec vcc vdd vss`. The cell went from 19 to 21 MOSFETs. A lower level shift was not chosen, because it would starve the PMOS switches and the PMOS input pair that share the same nodes.

## 4. Result

The block copy of benches/dutycmp.sp (schematic, with the block corner files) read the figures below. benches/blocks/dutycmp_swap.sp read swap_ok = 1 at all three corners, and `signoff sim signoff/pll.toml dutycmp --corner slow` met both dutycmp rows with the same slow figures.

| Figure | tt | slow | fast |
|---|---|---|---|
| decisions_ok | 1 | 1 | 1 |
| average at +1 code (mV) | 1.68 | 1.65 | 1.70 |
| vmax_lv (V) | 1.223 | 1.165 | 1.285 |
| i_vdd_ma | 0.0070 | 0.0066 | 0.0074 |
| i_vcc_ma | 0.026 | 0.025 | 0.029 |
