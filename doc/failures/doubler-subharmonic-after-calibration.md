# doubler: subharmonic row missed after the calibrations pass

## 1. Failure

The doubler bench at tt (schematic doubler, fixed-seed mismatch, five samples) missed the −35 dBc subharmonic row on every sample, including the two whose calibrations all passed. At seed 3 the searches picked offset_i 41, offset_q 19 and trim 15 without an error bit, and the held-path readings left 0.01 deg on the I path and 0.25 deg on the Q path, which would give about −47 dBc if the paths alone set the subharmonic. The output at those codes read −26.4 dBc from 16 ns.

## 2. Cause

The doubler at the picked codes was run at seed 3 for 12 ns from its operating point, once running and once with each polarity of the held I path. The following table gives the Q path's residual from the held runs and the subharmonic at the XOR output of the running run, each over four input periods.

| Window start | Held Q residual | Running XOR subharmonic |
|---|---|---|
| 1.2 ns | +0.236 deg | −43.4 dBc |
| 4.0 ns | +0.258 deg | −33.5 dBc |
| 8.0 ns | +0.269 deg | −29.1 dBc |
| 11.2 ns | +0.271 deg | −27.5 dBc |

The held readings, which are all that the calibrations see, are steady within 0.04 deg, while the running doubler moves towards a 16 dB larger subharmonic with a time constant of a few nanoseconds. The error therefore arises only when both limiters run. Without mismatch the running doubler reads −69.9 dBc at the picked codes, so the error is set by mismatch. The node that carries it was not found.

## 3. Fix

Not fixed. The bench reads the subharmonic from 16 ns so that it shows the settled error. The doubler's redesign must either make the held configuration represent the running doubler at the comparator, or the calibration must be taken on the running output.
