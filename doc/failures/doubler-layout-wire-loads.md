# doubler: drawn wiring loads the input and the quadrature network

## 1. Failure

The drawn doubler (layout/doubler.tcl, DRC clean and LVS matched) gives 242.85 mV of 10 GHz swing at tt, 127.19 mV at slow and 318.69 mV at fast, driven from the vcobuf with the bypass attached into the outbuf (run M: `signoff run signoff/doubler.toml` at commit f9c097a, extracted layout). The locked row asks for 250 mV at every corner. The schematic with its estimated wire loads gave 340.81 mV at tt and 224.88 mV at slow in the same bench (`signoff sim signoff/doubler.toml doubler` at commit 6daed81, schematic), and the schematic with no wire loads at all gave 379.31 mV at tt (`signoff sim ... --schematic` at commit 34e6ad8, schematic).

With the doubler's layout key added to signoff/pll.toml (not committed), the output bench read 337.7 mV at tt, 222.8 mV at slow and 366.3 mV at fast at the IP's output with run M's layout (extracted), where the met row output_swing asks for 300 mV. The loop's benches therefore still simulate the schematic doubler, and signoff/doubler.toml carries the same row on the extracted doubler (`doubler:spec:output_swing`).

## 2. Where the swing goes

The amplitudes below are the 5 GHz tones (10 GHz at the output) of each differential node over four input periods after 2 ns, read at tt by a control block added to copies of the run M deck (not committed): the schematic without wire loads against the extracted layout.

| Node                          | Schematic, no loads | Extracted |
|-------------------------------|---------------------|-----------|
| vcobuf output (fxp, fxn)      | 421 mV              | 328 mV    |
| follower base                 | 415 mV              | 319 mV    |
| follower output               | 271 mV              | 218 mV    |
| split node                    | 251 mV              | 198 mV    |
| I phase node (iphase)         | 175 mV              | 113 mV    |
| Q phase node (qphase)         | 160 mV              | 115 mV    |
| I limiter output              | 402 mV              | 265 mV    |
| Q limiter output              | 431 mV              | 339 mV    |
| XOR lower-pair gates          | 369 mV              | 237 mV    |
| doubler output, 10 GHz        | 379 mV              | 243 mV    |

The extraction of run M puts 45 to 47 fF on each phase node (5 fF estimated), 64 fF on each split node (5 fF), 36 fF on each follower output (8 fF) and 11 fF from each follower base to vss (3 fF). The phase nodes collect it along the trim bank's taps (14 fF), the network's centre spine (19 fF) and the limiter's input lines (6 fF); the split nodes carry the Metal5 bottom plates of the four 22.32 um units of XC7 and XC17.

Removing the extracted wiring capacitance of one group of nets at a time in the same copies gives at the output: 264 mV without that of the follower bases and outputs (the vcobuf output recovers to 395 mV), 266 mV without that of the I phase nodes, 253 mV without that of the split nodes and 244 mV without that of the Q phase nodes. No single group restores the 379 mV of the bare schematic, because the vcobuf's output, the followers and the network each lose a part.

At slow the losses are larger. The same slow deck with every extracted wiring capacitance removed (the devices' own junctions kept) gives 271.4 mV, against 127.2 mV with them. Resizing the passives alone in copies of that deck, with each moved bottom plate's wiring capacitance scaled by its area, gave 138.3 mV with XC9 and XC19 at 4.5 um, 136.4 mV with XC4 and XC14 at 14 um, 120.8 mV with the XC7 and XC17 units at 13 um, 141.7 mV with all three and 148.6 mV with XC9 and XC19 at 3 um beside the other two. The limiters' and the XOR's own nodes (25.7 to 26.3 fF on each limiter output against 15 fF estimated, 23.9 to 24.6 fF on each XOR gate against 5 fF, and about 40 fF on each tail source) take the rest, so the limiters' gain and bandwidth at slow must grow as well.

## 3. Fix

Not made yet. The network must be sized for the drawn loads: the I low-pass capacitor XC9 and XC19 reduced by the phase node's extra 40 fF, the Q high-pass rebalanced against its node's 45 fF, the follower's coupling capacitors XC4 and XC14 and the split capacitors XC7 and XC17 made smaller (their bottom plates load the vcobuf and the split nodes, and 1 pF and 3 pF are several times what 5 GHz needs), the phase nodes' routes shortened, and the limiters given more gain at slow for their drawn loads. The quadrature must then be recentred in the trim range and the subharmonic rows rerun on the extracted doubler before the layout key goes into pll.toml.

## 4. Attempts

| Attempt | Change | tt | slow | fast | Run |
|---|---|---|---|---|---|
| 1 | first drawing | 242.85 mV | 127.19 mV | 318.69 mV | run M, commit f9c097a |
| 2 | wiring thinned in every section: trim units closer under a smaller top-plate sheet, XOR level-shift capacitors with their bottom plates on the limiter outputs and their rails on Metal4, one 0.3 um output line a limiter output, supply straps kept out from under the network's capacitors, 0.3 um signal lines | 276.06 mV | 155.12 mV | 348.10 mV | run N, commit 871520c |

After attempt 2 the extraction puts 34 to 35 fF on each I phase node, 38 to 40 fF on each Q phase node, 59 fF on each split node, 23 to 24 fF on each I limiter output, 11 fF on each Q limiter output and 16 fF on each XOR gate. With the doubler's layout key in pll.toml the output bench reads 346.0, 253.5 and 371.2 mV at tt, slow and fast against the 300 mV row.

The swing bench reads its tone 2 ns after the drive's ramp. At slow with run N's layout the same deck carried on gave 153.6 mV over the four periods before 10.8 ns against 155.1 mV at 2 ns, so the row's figure is within 1% of settled; the subharmonic at mid codes fell from -46.8 dBc at 2 ns to -55.4 dBc at 30 ns, so that figure is not a settled one (runs by hand on copies of the run N deck, not committed).

## 5. Subharmonic and trim

The same wiring also costs the doubler its 5 GHz subharmonic row and its trim. The extracted doubler of run N's layout was driven as in the core's `osc` level: the oscillator on its coil at the band that gives 5 GHz at vtune 0.45 V at the corner, both vcobufs with the first div2 latch on the divider side, the bypass, the outbuf into 200 fF a side and the dutycmp held, with the codes applied from static levels. At tt without mismatch, and at slow and fast with one fixed-seed mismatch sample, the XOR output's mean kept one sign over the whole trim range, so the quadrature zero lies outside the trim range at every corner, the first trim pass runs to its end and the calibration keeps the mid code with trim_error set. The schematic netlist without wire loads, in the same deck, crosses zero inside the range. At slow with one fixed-seed mismatch sample the subharmonic at the outbuf output was above -35 dBc both at mid codes and at the codes that the logic's searches pick. The cause is the one of section 2: the drawn loads on the phase and split nodes shrink the network's outputs, so at slow the I limiter does not limit, and they move the quadrature beyond the trim's reach. These runs were made by hand on copies of the decks and are not committed; no bench in CI runs the extracted doubler in the loop's drive, so the loop's benches and the doubler bench still read the schematic doubler. The fix is that of section 3, with the trim recentred on the extracted network.
