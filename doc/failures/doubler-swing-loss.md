# doubler: 10 GHz swing lost at the XOR's lower pair and its load

## 1. Failure

Driven from the vcobuf with the bypass attached, the first-cut doubler gave 0.202 V peak differential at 10 GHz into the output stage at tt and 0.123 V at the slow corner, against the 0.30 V aimed at. The output stage then gave 331 mV and 217 mV into 200 fF a side.

## 2. Where the swing goes

Every figure below comes from `benches/blocks/doubler_nodes.sp` on the first-cut schematic (commit cd4ca5a) at mid codes (trim 16, offsets 32). Each is the amplitude of the 5 GHz or 10 GHz tone of the differential node from a coherent DFT over four input periods, and each phase is the delay of the 5 GHz tone.

The following table gives the swing along the 10 GHz path.

| Node                                     | Tone   | tt      | slow    |
|------------------------------------------|--------|---------|---------|
| vcobuf output (doubler input)            | 5 GHz  | 0.406 V | 0.376 V |
| limiter input, I (iphase)                | 5 GHz  | 0.194 V | 0.156 V |
| limiter input, Q (qphase)                | 5 GHz  | 0.176 V | 0.165 V |
| limiter output, I                        | 5 GHz  | 0.296 V | 0.241 V |
| limiter output, Q                        | 5 GHz  | 0.327 V | 0.304 V |
| XOR quad bases (I through 0.86 kΩ)       | 5 GHz  | 0.276 V | 0.213 V |
| XOR lower-pair gates (Q through divider) | 5 GHz  | 0.235 V | 0.225 V |
| XOR output, which is the outbuf input    | 10 GHz | 0.202 V | 0.123 V |
| outbuf output into 200 fF a side         | 10 GHz | 0.331 V | 0.217 V |

The following table gives the phase between I and Q along the path (I later than Q).

| Point                                   | tt     | slow   |
|-----------------------------------------|--------|--------|
| limiter inputs                          | 77.2°  | 77.4°  |
| limiter outputs                         | 80.5°  | 82.3°  |
| XOR input ports (quad against gates)    | 101.1° | 107.9° |

The limiter outputs are close to sine waves, because each 375 Ω load carries about 70 fF of wire, divider and dummy load. The 0.86 kΩ in series with the quad bases delays I by a further 20° at tt and 26° at slow, and this delay is what moves the XOR's zero across the trim range from corner to corner.

## 3. Cause

Diagnostic runs of the same bench, each with one stage replaced, separate the losses. In them a controlled source stood in for the stage, which is a diagnostic only and is not in any design. The following table gives the 10 GHz output.

| Run                                                                      | tt      | slow    |
|--------------------------------------------------------------------------|---------|---------|
| first cut                                                                | 0.202 V | 0.123 V |
| outbuf input buffered away (XOR output unloaded)                         | 0.290 V |         |
| lower-pair gates driven from the Q limiter shifted 0.42 V, no divider    | 0.280 V | 0.174 V |
| both                                                                     | 0.391 V |         |
| 1.6 mA XOR, 250 Ω loads, gates driven with a 0.6 V differential square   |         | 0.307 V |
| the same with the quad bases also driven with a square                   |         | 0.379 V |

Three losses account for the shortfall:

1. The compensated divider must hold the gates at 0.68 of the limiter level for the tail's headroom, and a compensated divider passes the edge at that same ratio, so the gates see at most 0.68 of the Q limiter's swing. The MOS pair at ss and 125 °C needs about 0.6 V differential to steer its whole tail, and it got 0.23 V, so it steered only part of the tail (28% of the output at tt, 29% at slow).
2. The outbuf input (two Nx=4 pairs with their neutralising devices) loads the 338 Ω XOR loads, which costs about 30% of the 10 GHz tone at tt.
3. The limiters are slow at 5 GHz (0.9 mA into 375 Ω and about 70 fF), so both XOR inputs arrive as sine waves and the quad switches late.

Headroom at 1.425 V and 125 °C is not the limit. The XOR tail sat at 0.21 V at slow, and a larger XOR current alone (2 mA into 200 Ω with a 40 µm pair) gave 0.195 V at tt, because the wider pair loaded the divider further.

## 4. Fix

The lower pair is now driven by the limiter with the larger swing through a bypassed divider (2.4 kΩ with 1 pF across it over 8.5 kΩ to ground). The divider is not compensated. It passes DC and a held level at 0.78, which sets the gates for the tail's headroom, and the edge at 0.93, so the gates see most of the limiter's swing. The I limiter, now at 1.6 mA into 300 Ω, drives the gates, and the Q limiter (1.2 mA into 300 Ω) drives the quad through 0.98 kΩ. The quad and the lower pair swapped inputs because the MOS pair switches later than the quad, so the XOR's zero falls where the quad leads the gates by less than 90°, which the network gives without a long delay. The XOR runs at 2.0 mA into 200 Ω with a 60 µm lower pair, and the dummy loads were removed.

A first version shifted the gates by 2.4 kΩ carrying 100 µA from a tail unit, which gave 0.347 V at tt and 0.230 V at slow (benches/blocks/doubler.sp). In bypass mode the tail units are off, so the gates and the unit's drain rose to vcc (1.50 V at tt, 1.575 V at fast) against the 1.32 V device rule. The divider keeps them at 0.78 of vcc. A divider at 0.76 with a 40 µm pair left the XOR tail at 0.166 V with slow models at -40 °C and 1.425 V, so the ratio was raised to 0.78 and the pair widened. The results of the redesign are in doc/doubler_plan.rst.

## 5. Attempts at the slow corner

The swing into the outbuf input is still short of 0.30 V at slow. The attempts are listed in the following table, each a run of `benches/blocks/doubler_nodes.sp` at slow on a netlist variant (trim 16), except the sixth and the last two, which are runs of `benches/blocks/doubler.sp`.

| Change against the first cut                                                                  | 10 GHz at slow | XOR tail |
|-----------------------------------------------------------------------------------------------|----------------|----------|
| none                                                                                          | 0.123 V        | 0.21 V   |
| divider MIM 300 fF, limiters 1.3 mA into 280 Ω                                                | 0.162 V        | 0.20 V   |
| as above, no series R at the quad, XOR 1.6 mA into 250 Ω, 32 µm pair                          | 0.184 V        | 0.20 V   |
| Q limiter 1.6 mA into 380 Ω for more gate swing                                               | 0.203 V        | 0.15 V   |
| inputs swapped, gates AC-coupled through 1 pF (held level lost, not usable)                   | 0.256 V        | 0.22 V   |
| inputs swapped, gates shifted by 2.4 kΩ at 100 µA, XOR 2.0 mA into 200 Ω                      | 0.230 V        | 0.21 V   |
| the same with XOR 2.4 mA into 170 Ω and a 48 µm pair                                          | 0.222 V        | 0.21 V   |
| inputs swapped, divider at 0.76, XOR 2.0 mA into 200 Ω, 40 µm pair                           | 0.240 V        | 0.22 V   |
| the same with the divider at 0.78 and a 60 µm pair (committed design)                         | 0.228 V        | 0.27 V   |

More XOR current does not help at slow. The lower pair needs a larger gate swing, and a larger I limiter swing lowers the limiter's common mode and so the gates and the XOR tail, which is already within 25 mV of the 0.2 V rule.
