# vco: varactor range short above vpreset at slow models and -40 C

## 1. Failure

The vco bench was run once at each of two corner crossings on commit cd4ca5a (schematic, `signoff
sim signoff/pll.toml vco --corner slow --at temp=-40` and `--corner fast --at temp=125 --at
vdd=1.14`). At slow models, -40 C, vdd 1.14 V and vcc 1.425 V the range margin was -0.08 band
steps. The band nearest 4.88 GHz (code 13) reached 1.13 band steps above vpreset, against 1.21
needed for half a band step and 23.9 MHz of drift. The band nearest 5.12 GHz reached 1.15 against
1.19. Below vpreset both bands had 1.49 to 1.50 steps. Every other figure of the bench was met.
The start-up gain at code 31 was 3.21, and the oscillator started in 1.79 ns.

At fast models, 125 C and vdd 1.14 V the margin was 0.21 band steps. The margin at the plain
corners was 0.03 at fast and 0.14 at slow on the same commit, with the range above vpreset the
smaller side at every corner.

## 2. Cause

The tuning curve slides along vtune with the varactor threshold and with vdd, because every slice
gate sits on a tap of a ladder from vdd. At slow models and -40 C the threshold is at its highest
and the taps are 5% low, so the curve sits about 0.15 V lower than at tt. Kvco at code 15 fell
from 152 MHz/V at 0.45 V to 59 MHz/V at 0.75 V, where the bench ends the tuning window, so the
window above vpreset held less than the drift asks. The top tap cannot follow, because the slice 4
gate already peaks at 1.292 V at the fast corner against the 1.32 V device limit.

## 3. Fix

The lower four taps were raised by 60 mV, from 0.30, 0.51, 0.72 and 0.93 V to 0.36, 0.57, 0.78 and
0.99 V at vdd 1.2 V, and the top tap was kept at 1.15 V. R25 was lengthened from 29.07 to 34.83 um
and R29 shortened from 21.32 to 15.56 um, so the ladder still draws 300 uA. Slices 0 to 3 then
leave inversion at higher vtune and close the gap below slice 4, which moves tuning from below
vpreset to above it. No device was added.

The following table gives the range margin of the vco bench before and after the change
(schematic, `signoff sim` of the vco bench on commits cd4ca5a and 69df273, and run C for tt
before).

| Case                                 | Before | After |
|--------------------------------------|--------|-------|
| tt                                   | 0.23   | 0.28  |
| slow                                 | 0.14   | 0.29  |
| fast                                 | 0.03   | 0.21  |
| slow models, -40 C                   | -0.08  | 0.17  |
| fast models, 125 C, vdd 1.14 V       | 0.21   | 0.33  |

Kvco at code 15 and tt is now 156.5, 157.1, 167.7, 131.4 and 53.2 MHz/V at vtune 0.3 to 0.9 V
(151.5, 153.8, 147.7, 112.8 and 52.8 before), and the oscillator runs about 8 MHz lower at a given
vtune. The loopgain bench's script, run by hand at each corner on commit 69df273 (model with
schematic parameters), picks band 15 at 0.516 V with 145.6 MHz/V at tt, band 8 at 0.366 V with
191.1 MHz/V at slow and band 22 at 0.398 V with 133.4 MHz/V at fast. It gives a bandwidth of
2.317 to 2.443 MHz, 2.237 to 2.329 MHz and 2.017 to 2.109 MHz and at least 58.8 deg of phase
margin, against 2.090 to 2.474 MHz and 60.0 deg in run C. The lpf block bench at 150 MHz/V gives
1.973 MHz and 60.9 deg against 1.977 MHz and 61.1 deg, with a gate lag of at most 1.32 deg.

Two other fixes were simulated at the crossing and at fast and set aside. Raising slice 3 alone by
60 mV gave 0.17 at the crossing but 0.05 at fast. Widening slice 4 from 38 to 46 units, with the
fixed tank cap cut to 18.94 um to keep the band centre, gave 0.11 and 0.08 and left the slopes
near the slow lock voltage within 6%, but raised the tuning-node capacitance by 16 to 17%.
