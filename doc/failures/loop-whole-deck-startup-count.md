# Loop: whole deck at fast counted a slip before the PFD's release

## 1. Failure

`make lock-corners` on commit fabdb47 (22 December 2026, schematic) ran the whole transistor deck to lock at slow and fast side by side. At slow it printed `locked = 1`. At fast it printed `locked = 0` with `slips = 1`, although the phase error settled to a static error of 3.86 ps with a drift of 0.77 ps over the last 100 reference cycles, and every reference period held exactly one feedback edge.

## 2. Cause

The one slip was an oscillator count of 19 between the first two feedback crossings of the run, at 0.019 ns and 3.31 ns. The deck starts from an operating point, and the divider's output crosses mid-rail within the first 20 ps as the divider leaves that point. The PFD is held in reset until 1.5 ns before the first reference edge at 11.26 ns, so that interval lies wholly before the loop acts. The lock figures trimmed the reference edges to the step but counted oscillator cycles over every feedback interval of the run. At slow and tt the divider's first crossing came late enough that no short interval was counted.

## 3. Fix

The lock figures now drop the feedback edges before the PFD's release (`settle.edges`). The same waveforms read again through the changed code give the following figures, unchanged at slow.

| Corner | Locked | Static error | Drift, last 100 cycles | Settled within 2 ps | Slips |
|---|---|---|---|---|---|
| slow | 1 | -37.42 ps | 1.28 ps | 0.320 us | 0 |
| fast | 1 | 3.86 ps | 0.77 ps | 0.304 us | 0 |
