# logic: offset calibration passes run into the rails

## 1. Failure

Sizing the pass-difference limit of the offset calibrations for 4 sigma of the offset after the XOR gave 82 to 202 codes, more than a 6-bit code can span. The same figures show that each pass ends far from its balance code, so many parts will reach a rail and set `offset_error`.

## 2. Cause

Each pass settles where the path's duty error cancels the offset after the XOR (level shift and comparator), and the two passes sit on either side of the balance code by that offset. Its 1 sigma of 4.9 mV (3.4 mV level shift, 3.5 mV comparator) is 25 codes at 0.19 mV a code (0.14 deg of duty at the smallest CML swing) and 10 codes at the 0.48 mV a code that the doubler block bench reads with a path held, while the DAC spans 32 codes either side of its mid code. A part with more than 1.2 to 3 sigma of it ends a pass on a rail before the limiter's own offset is counted.

## 3. Fix

Not fixed in the logic, which applies the rail rule and keeps the derived limit. The offset after the XOR has to become small against one code at the comparator, or each pass needs a range that covers it. Either the XOR's signal at the comparator must grow, the level shift and comparator offsets must shrink or be cancelled, or the DAC needs about two more bits at the same step. The item is listed with the doubler's offset range.

## 4. With the 8-bit offset DACs

With 8-bit codes the passes of the logic-bench case offsets_4sigma (4 sigma each of level-shift and comparator offset with one sign, 27.6 mV after the XOR) both ended on the DAC (I at 222.8 and 17.6, Q at 228.7 and 21.4), but differed by about 205 codes against a limit of 150 codes, which held 4 sigma of the combined 4.9 mV only. offset_error was set and the row logic_calibration missed. The limit is now 230 codes, 4 sigma of each part added with one sign at the fast corner's step (doc/logic.rst, section 8), because the offset after the XOR cancels in the mean of the two passes and costs only DAC range. The logic bench then passed 17 of 17 cases (signoff sim, model).
