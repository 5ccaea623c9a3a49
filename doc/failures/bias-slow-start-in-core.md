# bias: tail bias crawled to its value under the core's load

## 1. Failure

In the full analog core at tt, with vcc and vdd ramped from 0 V in 3 ns, vbt read 0.018 V at 1 ns, 0.073 V at 3 ns, 0.095 V at 10 ns and 0.099 V at 30 ns instead of about 0.51 V. No CML tail conducted and the oscillator never started. The block testbench showed the same fault once the core's load was placed on vbt (170 tail units and 1 pF). Settling into 1 % of the end value then took 169 ns after a 3 ns ramp and 253 ns after a 100 ns ramp.

## 2. Cause

Three effects added up.

1. The amplifier tail took its gate from vbt, which charges slowly into several picofarads. During the ramp the amplifier had no tail current and the core sat in its low-current state.
2. CC tied pgate to vcc, so pgate followed the ramp and held every mirror off. The kick was blocked as well, because the long pull-down MS6 coupled the ramp into run through its gate capacitance and took about 40 ns to discharge it.
3. The vbt diode alone, at 100 uA and about 1 mS, charges the load slowly and settles with a time constant near 8 ns.

## 3. Fix

The changes are listed in the table below.

| Device | Before | After | Reason |
|--------|--------|-------|--------|
| MA5 | gate on vbt, w 1 um, l 2 um | gate on tbias, w 4 um, l 1 um | tail of about 35 uA independent of the core |
| RT, MT | none | rppd 190 um and 1 um diode from vcc | tbias exists as soon as vcc does |
| MA3, MA4 | w 4 um, l 4 um | w 4 um, l 1 um | faster mirror pole, room for the larger tail |
| CC | 0.6 pF to vcc | 0.6 pF to vss | pgate starts low, so the core starts during the ramp |
| MS3 | w 0.5 um, l 1 um | w 0.5 um, l 0.5 um | kick sized to limit overshoot |
| MS5, MS6 | m 1, l 40 um | m 2, l 16 um | less ramp coupling into run, kick releases earlier |
| M7, MR2, MR1, MH | none | 10 uA replica and follower | charges vbt until it nears its value |
| CB | 2.4 pF | 1.2 pF | the load gates already decouple vbt |
| RCA, RCB, RP | 119.3 um, 13.5 um | 124.1 um, 14.04 um | core current back to 20 uA after the amplifier change |
| RPRE | 63.4 um | 46.7 um | vpreset moved to 0.45 V |

The follower MH is driven from a replica stack (MR2 on MR1) whose bottom device runs below the current density of MB1. MH therefore conducts strongly while vbt is low and adds only about 1 % to the unit tail current once vbt is settled. An amplifier tail biased from the core current (nref) was tried first and latched in the high-current state described in the note on the amplifier latch, so the tail takes its bias from its own resistor.

## 4. Result

The testbench ramps both supplies in 3 ns and in 100 ns, and ramps each supply 20 ns before the other. Settling is counted from the end of the later ramp. The table below gives the time for vbt to stay inside 1 % of its end value.

| Case | tt (ns) | slow (ns) | fast (ns) |
|------|---------|-----------|-----------|
| both in 3 ns | 14.0 | 28.0 | 22.7 |
| both in 100 ns | 27.7 | 38.3 | 18.8 |
| vdd first | 14.0 | 28.0 | 22.7 |
| vcc first | settled before vdd | 8.0 | 2.6 |

The 100 ns ramp at the slow corner still misses the 30 ns limit. During a slow ramp pgate, now held to vss, lags vcc, so the core current runs high and the bandgap loop recovers with a time constant near 15 ns at 125 C.
