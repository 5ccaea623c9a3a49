# bias: sg13_lv devices across vcc

## 1. Failure

The start-up devices sat across vcc. MS6 had its gate on vcc and its source on vss, MS1 its source on vcc and its gate on vss, and MS2 its gate near vcc once the core ran. That is 1.50 V at tt and 1.575 V at fast, against the 1.32 V device rule (Design review F3). The core mirror, the error amplifier and the follower MH also faced vcc. MH had its drain on vcc and its body on vss, and pgate and the amplifier nodes rose to vcc whenever the core current was absent.

## 2. Cause

The current-mode bandgap, its amplifier and every mirror ran from vcc, so any node that floated up during a supply ramp reached vcc.

## 3. Fix

The whole cell runs from vdd. vcc feeds only RT, the rppd resistor that sets the amplifier tail, so no sg13_lv device faces vcc and no node of one exceeds vdd. The amplifier's inputs take a tap at three quarters of RCA and RCB to keep the input pair in saturation with the lower supply. The start-up is Q3 copying Q1 against an rppd pull-up, with one NMOS that pulls pgate down, and a small capacitor from vdd lets the kick follow a fast ramp. vpreset comes straight from a core copy into RPRE. The cell went from 28 to 19 MOSFETs.

## 4. Result

The bias bench (benches/blocks/bias.sp, schematic) read the figures in the table below.

| Figure | tt | slow | fast |
|---|---|---|---|
| vbt (V) | 0.514 | 0.529 | 0.491 |
| iref_cp (uA) | 99.9 | 88.4 | 113.9 |
| vpreset (V) | 0.450 | 0.456 | 0.443 |
| start-up after a 3 ns ramp (ns) | 32.7 | 48.8 | 31.8 |
| start-up after a 100 ns ramp (ns) | 15.4 | 32.2 | 9.6 |
| vcc current (uA) | 10.3 | 8.3 | 12.7 |
| vdd current (uA) | 223 | 191 | 256 |
| peak across any sg13_lv device (V) | 1.20 | 1.14 | 1.26 |

The start-up time is taken when vbt, iref_cp and vpreset have all entered 1% of their end values, and it still misses the bench's 30 ns limit. The core overshoots to about 1.7 times its current after the kick, and the amplifier takes 20 to 30 ns to pull pgate back through the mirror gates.
