# logicbench: offset DAC cannot null 4 sigma of offset after the XOR

## 1. Failure

In the logic bench case `offsets_4sigma` (model at the tt parameters) the level shift and the comparator were each given 4 sigma of offset, 13.6 mV and 14.0 mV of the same sign. Each offset calibration pass would have needed a code far off the DAC: 112 and -60 for I, 111 and -50 for Q. Both calibrations ended on a rail, offset_error was set and the mid codes were kept. The logic did what it should, but the doubler was left uncalibrated.

## 2. Cause

The polarity mean cancels an offset after the XOR only once both passes have found their balance, and each pass must balance that offset with the DAC alone. At the comparator one degree of path duty error is about 2.75 mV (0.56 % of duty a degree, 4.94 mV a percent from benches/dutycmp.sp), so the DAC's 31 steps of 0.117 deg (I) and 0.125 deg (Q) either side of mid cover about 10 mV. The offset after the XOR has 4.9 mV at 1 sigma (3.4 mV of level shift and 3.5 mV of comparator), so about 2 sigma of it already puts a pass on a rail, before the limiter's own offset is counted.

## 3. Fix

Not fixed yet. The DAC range of each pass must cover 4 sigma of the offset after the XOR plus that of the limiter, about 30 mV at the comparator or 11 deg of path duty, or the offset after the XOR must be made smaller. It is listed with the open doubler item `doubler_offset_range`.
