# Pump: sink gate hold capacitor after power-up

## Failure

The cycles bench on the whole core at tt read sign_ok = 0. The pump node rose by about 240 mV
in ten reference cycles both with the reference leading and with it lagging, so the correction
did not depend on the phase error.

## Cause

The sink gate of the pump (ngr) is set by the replica amplifier and held on a 3.75 pF
capacitor. After a supply ramp the amplifier's few microamps charge it in about 0.5 us. The
bench released the preset 40 ns after power-up, when the sink was still nearly off, so every
reference cycle pumped the UP pulse's charge with little DN to balance it.

## Fix

The product is unaffected, because start-up and band search hold the pump in preset for about
5 us. The loop and cycles benches start the hold capacitor at its settled value (0.60 V at tt)
with an `.ic`, in the same way as the filter capacitors.

The sink gate hold capacitor was removed when the pump was redrawn with cascoded sinks, so no .ic is needed for it (see cp-sink-output-conductance.md).
