# Sign-off run slowed by more simulator processes than cores

## 1. Failure

The landing of commit d27b46c passed CI in 6,511 s (108.5 minutes), over the 100 minutes aimed at. A clean-clone `.ci/run` of commit 33650c9 (run E, empty HOME, 8 cores, with four block-bench runs of other work beside it) was stopped at 84 minutes of its sign-off run, with the model bench still in its lock search at every corner and the outbuf, output, dutycmp, devices and logic benches barely started.

## 2. Cause

The sign-off command starts up to eight benches at once, and each bench started its ngspice runs side by side, so the machine carried 20 to 30 simulator processes in run D. CPU time a point then rose with the load: the same oscillator deck took 18 ms a point with the machine lightly loaded and 88 to 125 ms a point beside 20 other runs, and the whole deck at tt took 28 ms a point against 15 ms alone.

Run E held every ngspice process to one of eight slots, but a freed slot went to whichever waiting run polled first. At tt the loop bench's block runs, which the model needs, waited 45 minutes for their third run while the ten-cycle runs and the doubler samples took the slots again and again. The model bench also repeated the loop bench's lock search and block runs at every corner.

## 3. Fix

Runs now wait for a slot in order of class, then of the slots that their bench already holds, then of arrival (`windoubler/slots.py`). Class 0 holds the loop bench's lock search and whole deck at tt. Class 1 holds the lock search and fit at the other corners and the block runs at every corner, which the model bench waits for. Class 2 holds everything else. Within a class the bench holding fewer slots goes first, so that the vco bench, which runs one deck after another, is not starved by the loop bench's side-by-side runs. No slot is kept free for class 0, because a kept slot stood idle through the whole deck at tt in the first minutes of a clean-clone run with one (run F, stopped after five minutes). The model bench takes the loop bench's block runs from its run folder at the same corner where both folders hold the same cells and header, and makes its own runs where they differ, as in a fault planted in a copy (`blocks.loop_folder`).

## 4. Shared block runs not taken

In run G (clean clone of commit 308aa39) the model bench made its own block runs at every corner, because the first line of each bench's `cells.spice` names the bench, so the loop bench's copy never equalled its own. The comparison now skips comment lines. Read against run G's folders, the model bench's check found the loop bench's folder at tt, slow and fast and loaded its block runs (bands 15, 8 and 22).
