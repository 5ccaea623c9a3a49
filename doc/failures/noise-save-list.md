# noise: a save list stops .noise

## 1. Failure

The first pump, filter and tank decks ended with "no data saved for Noise analysis; analysis not run", and no noise spectrum was written.

## 2. Cause

The decks reused the control block of the transient decks, which starts with a `save` of the vectors to be written. ngspice then stores nothing for a noise analysis.

## 3. Fix

The small-signal decks have their own control block without a save list. After each `noise` command the spectrum plot is selected with `setplot previous`, because the integrated-noise plot is the current one.
