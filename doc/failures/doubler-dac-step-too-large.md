# doubler: offset DAC step three times too large

## 1. Failure

With a 2.7 µA LSB the first offset DAC moved the limiter crossing by 0.43° (I) and 0.54° (Q) per code in benches/blocks/doubler.sp, against a target of 0.15° or finer. The half-LSB residue of the mid code alone gave a 5 GHz subharmonic of −40 dBc.

## 2. Cause

The LSB had been sized from the pair transconductance, as if the DAC current were an input-referred offset (2 Vt ΔI / I). The current is injected at the output, where the waveform is slew and bandwidth limited, so the crossing moves by ΔI·R divided by the output slope. That slope is about three times lower than gm·R times the input slope.

## 3. Fix

The DAC current is injected through its cascodes at a tap of the load, 43% of the load for I and 46% for Q (the Q output has the steeper edge). The step is now 0.142° (I) and 0.144° (Q) at tt, and the DAC costs 0.17 mA per limiter instead of the 0.3 mA first estimated. The step is defined by transient crossing shift, and its millivolt figure is that shift times the limiter input amplitude.
