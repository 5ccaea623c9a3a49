# doubler: hold bleed made a step at offset code 128

## 1. Failure

The first drawing of the hold fixes (run hold-1: hold pairs of three unit devices a side, a 100 kΩ bleed from each hold pair's emitter node to ground, and the injection returned from vcc) gave a step of 0.649° (I) and 0.401° (Q) from offset code 127 to 128 in `benches/blocks/doubler.sp` at tt, against 0.15°. Every other step read 0.101° or less. At mid codes without mismatch the limiter crossings moved by 0.340° (I) and 0.181° (Q), and the 5 GHz subharmonic rose from -65.8 dBc to -38.8 dBc.

## 2. Cause

While a limiter runs, its hold pair is off, and the bleed's 9 µA flows through whichever hold device has the higher base into that device's load. The top code bit (oi7, oq7) sets the hold polarity, so the bleed moves from one load to the other between codes 127 and 128. At tt, 9 µA into 300 Ω shifts the I limiter's crossing by about 0.27° either way, which is added to the step at mid code.

## 3. Fix

Each limiter has a balance pair of single unit devices with its own emitter node and bleed. Its collectors are crossed against the hold pair (base on hold_pol to the load that the lim_bias device of the hold pair drives, and the other way round), so that at either polarity it draws as much from the other load as the bleed takes through the hold pair. The bleed then moves only the common mode. The balance bleed is 186.6 µm, 2.8% below the hold bleed, because a single unit sits about 18 mV lower than a pair of two at the same current. With hold pairs of two units a side (run hold-2, commit 7c80ec0) the step from code 127 to 128 reads 0.113° (I) and 0.104° (Q) at tt, the crossings at mid code move 0.035° and 0.012°, and the subharmonic at mid codes is -57.4 dBc. Each limiter output carries three unit collectors of hold and balance devices, as the three-unit hold pair alone would.
