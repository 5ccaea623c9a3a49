# Logic bench: band-search start phase counted from simulator time zero

## 1. Failure

The same 96 band searches (244 to 255 MHz in 1 MHz steps, 8 start phases each, tt parameters, model) were run twice in one cocotb simulation of the logic. The two rounds chose different bank codes in some searches, although every input was the same.

## 2. Cause

SearchHarness counted the oscillator's phase from simulator time zero, not from the start of the search, because its reference time was set only when the bank code changed and the first code was taken without it. The start phase given to a search (theta_cycles, a quarter of the 1.25 GHz cycle a step in band_sweep) was therefore added to the phase that the oscillator would have run since time zero. The 20 start phases of band_sweep at each frequency were spread by the time at which each search began rather than as listed, and a search's result depended on the cases run before it.

## 3. Fix

SearchHarness.start sets the phase's reference time to the start of the search. The same 96 searches then chose the same codes in both rounds. The band sweep's figures after the change are given in doc/logic.rst, section 10.
