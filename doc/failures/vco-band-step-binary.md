# vco: band step at the MSB carry too large

## 1. Failure

The full vco bench at tt gave a band step of 44.9 MHz between codes 15 and 16, where the neighbouring steps were about 30 MHz, and the least band overlap (64.1%) fell on that carry. At code 30 the step was 21.8 MHz, below the 23 MHz aim.

## 2. Cause

The estimated wire load on each switch node was 2 fF plus 1 fF per unit. The fixed 2 fF weighs more on the small bits, so their off capacitance is relatively larger and their step smaller, which made bit 4 worth more than 16 LSBs. The LSB itself was about 5% small for the bottom of the band.

## 3. Fix

The wire load is now 3 fF per unit on every switch node, as in an array of unit cells, and the unit bank cap was raised from 5.07 to 5.26 µm square. The step between codes 15 and 16 came down to 33.6 MHz. At tt the steps now run from 23.3 to 41.8 MHz and the least overlap is 71.1%.
