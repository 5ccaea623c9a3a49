# Sign-off run past its time with the settling run behind the block runs

## 1. Failure

A clean-clone `.ci/run` of commit 512eb8e (run D, empty HOME, 8 cores, nothing else running) was stopped after 72 minutes, because it could not end within 120. At slow the loop bench started its settling run 56 minutes into the run and had covered 0.40 of its 1.09 us at 72 minutes; at fast it had not started it. The whole deck at tt had covered 0.80 of its 0.89 us, and the model bench was still running at every corner.

## 2. Cause

The loop bench ran the block runs for the model first, at a low priority and three at a time, and started the settling run (188,000 points) only after them, also at a low priority. With every bench of the configuration running at once the machine carried 20 to 30 processes, so each low-priority run took two to four times its CPU time alone, and the settling run became the longest serial chain of the sign-off run. The loopgain bench also repeated the model bench's block runs at tt.

## 3. Fix

The settling run now starts from the fit at lock, beside the whole deck and at full priority, and the block runs take the same fit and go six at a time. The loopgain bench is removed, and the filter fault reruns the model bench at tt. A shortened run of the loop bench at slow first stopped on the block runs' missing fit argument, which was added; the bench then reached every figure. No whole `.ci/run` was made after the change.
