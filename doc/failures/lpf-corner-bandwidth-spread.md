# lpf: bandwidth spread over corners after the stiffer varactor bias

## 1. Failure

After the oscillator's varactor gate bias was made stiffer, the filter (R1 3.40 kohm, C1 124.6 pF, C2 1.00 pF, R3 1.21 kohm, C3 0.76 pF) crossed at 2.663 MHz with 54.4° of phase margin at slow and Kvco 15% high. That is past the 2.5 MHz and 55° rows, and no corner kept 57° over Kvco ±15%.

## 2. Cause

The slow corner raises the loop gain twice. The tuning node carries 4.66 pF at 2 MHz against 5.02 pF at tt, and rppd is 11.7% high while the loop script holds Icp at 600 µA. The fast corner lowers it the same way. With Kvco ±15% on top, the unity-gain frequency spreads over a ratio of about 1.54 for a filter whose crossing is set mainly by R1.

A window of 1.6 to 2.4 MHz allows a ratio of 1.50 only. The crossing then has to fall where the gain drops more steeply, closer to the third pole, and phase margin goes with it. Searches over all five values with C1 up to 130 pF found a worst-case margin of 52.7° with the crossing held in 1.6 to 2.4 MHz, 54.5° in 1.6 to 2.43 MHz, 56.1° in 1.6 to 2.46 MHz and 58.2° in 1.57 to 2.44 MHz. Holding the settling time at tt to 1.00 µs as well pushes the top crossing to 2.50 MHz with 57.0°.

## 3. Fix

The filter is now R1 2.98 kohm, C1 128.7 pF, C2 1.33 pF, R3 895 ohm and C3 0.65 pF, which keeps at least 58.2° at tt, slow and fast over Kvco ±15%. The lpf bench with lpf_loop.py reads 1.569 to 2.440 MHz, inside the rows but not the 1.6 to 2.4 MHz window, and settles in 1.03 µs at tt and nominal Kvco. |Z| at 250 MHz is 79.4 ohm at tt, against 77.9 ohm before. With rppd 10% high and cap_cmim 10% low, or the reverse, the linear model at tt gives 1.568 to 2.400 MHz with at least 56.9°.

The bias bench gives iref_cp 11.6% low at slow and 14.0% high at fast, so in the circuit Icp·R1 tracks within about 2%. With the pump current scaled that way the same filter spans 1.677 to 2.293 MHz with at least 57.8°. The loop script does not yet scale Icp with the corner.

Once the model's tuning curve followed the varactor's ripple, R1 and C1 were changed to 2.65 kohm and 142.3 pF (doc/failures/lpf-bandwidth-ripple-margin.md).
