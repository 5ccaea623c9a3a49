# Logic bench: lock flag later than the phase criterion

## 1. Failure

The logic-bench case lock_flag_agrees failed in `signoff sim signoff/pll.toml logic` with the committed tt parameters (tests/cases/model_params_tt.json written by the model bench): the locked flag rose 2.56 us after the model's phase error entered the 203 ps clean window of the PFD's lock samples, against the case's bound of 512 plus 64 reference cycles (2.30 us), and 1.78 us after the phase settled within 10 ps. An earlier run of the same case, with an earlier parameter set, passed with the flag 1.0 us after the phase settled.

## 2. Cause

Not found yet. The lock detector needs 256 clean samples at the logic clock (2.05 us), so the flag came about 0.5 us later than the shortest count. Either a sample read dirty while the model's phase error was inside the window, or the count started late in the sequence (the detector's count against the sequencer's state has not been traced in this run).

## 3. Fix

None yet. The case stays in as a listed miss (pll:spec:logic_bench in signoff/pending). The planted logic fault is aimed at the calibration cases (project row logic_calibration), which pass without it.
