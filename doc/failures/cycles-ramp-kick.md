# Cycles: vtune kicked by the supply ramp, oscillator off frequency

## Failure

In the first cycles runs at tt, vtune rose from its 0.55 V start to 0.82 V within 5 ns of the
supply ramp, and the oscillator ran at 5.034 to 5.056 GHz with band 15, so the phase error moved
by about 20 ps a reference cycle.

## Cause

The ramp of vcc and of the varactor's gate bias couples through the 5 pF of varactor capacitance
into vtune, and R3 with that capacitance takes about 15 ns to pull it back. Band 15 also sits
about 26 MHz higher in the whole core than in the vco bench, which is not yet explained.

## Fix

The pump stays in preset for 40 ns, so vtune returns to vpreset (0.45 V) before the first
reference edge, and the benches use band 16. The band difference is listed in the pending list.

Every whole-core deck now starts from an operating point at full supply instead of a supply
ramp. The tank is held 50 mV apart and the divider's latches are set in that operating point, so
the oscillator runs from the first step and vtune starts where the filter's initial conditions
put it. The band and lock voltage of each corner come from oscillator runs of the same deck
(`windoubler/tune.py`), which put band 15 at 5.00 GHz near vpreset at tt.
