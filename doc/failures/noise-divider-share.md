# noise: feedback divider above its share of the jitter budget

## 1. Failure

The feedback divider's edge jitter at fb was first a stated 50 fs. Estimated from its own runs, it is 392 fs at tt and 700 fs at slow. Through the loop's low-pass this gives 75 fs of the doubled-mode estimate at tt and 135 fs at slow (runs build/noisediv/tt and build/noisediv/slow, schematic, estimates). Architecture §4 holds the dividers, doubler and buffer to 0.1 ps together, which slow misses.

## 2. Cause

Each edge's jitter is the noise at its node, at the bias of its crossing, over its slew. The table below gives the stages from the tank to fb at slow.

| Stage | Edge node | Slew (V/ns) | Jitter at fb (fs) |
|---|---|---|---|
| vcobuf | fdp, fdn | 10.0 | 86 |
| div2, 5 GHz in | half_p, half_n | 5.3 | 143 |
| div2, 2.5 GHz in | quarter_p, quarter_n | 6.6 | 276 |
| cml2cmos, first inverter | firstn | 5.3 | 474 |
| cml2cmos, second inverter | secondn | 8.3 | 249 |
| cml2cmos, output | clock | 12.7 | 128 |
| div23, modulus node | mod_n | 15.7 | 208 |
| div23, output | fb | 9.9 | 200 |

The self-biased first inverter of cml2cmos takes the 0.4 V swing of the second div2 through its coupling capacitor and makes the slowest CMOS edge, so it gives the most. All eight edges count, because the MMD does not retime the prescaler's edges.

## 3. Fix

None in the divider yet. Retiming fb in a CML flip-flop clocked by the divider's 5 GHz input would leave only that flip-flop and the buffer in the path. A larger first inverter or more swing into cml2cmos would speed its slowest edge. The dynamic nodes are taken at their stationary noise, which is an upper bound for edges shorter than the node's time constant.
