# doubler: XOR output duty far from 50% at mid trim

## 1. Failure

With the RC-CR network at 89.6° the XOR output of the first cut in benches/blocks/doubler.sp read a 10 GHz duty of 32%, an effective quadrature error near −30° and three times the trim range.

## 2. Cause

Two delays add on the Q path. The Q limiter drives the coupling capacitors and gates of the MOS lower pair, much more load than the HBT quad bases on the I limiter, and the lower pair itself turns the current over later than the quad. Wide lower devices (20 and 30 µm) made both worse.

## 3. Fix

The lower pair was narrowed to 16 µm, the limiters were made faster (0.9 mA, 400 Ω), the I limiter carries a dummy copy of the Q load (coupling capacitors and gates of the same size), and 850 Ω in series with the quad bases delays the I edges. The network then sits near 77° at code 16, and the averaged XOR output crosses zero within a code of the middle.
