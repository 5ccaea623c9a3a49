# spur_dbc: coarse resampling of sharp edges

## 1. Failure

The first known-answer test of the doubler's subharmonic fed spur_dbc the XOR of two limited 5 GHz paths with 4 ps edges and a crossing shift of 0.7 deg in one path. The closed form gives -38.26 dBc; spur_dbc read -36.86 dBc, 1.4 dB high, and -33.85 dBc against -35.25 dBc with both paths shifted.

## 2. Cause

spur_dbc resampled the record on a uniform grid of 64 points a carrier period, 1.56 ps at 10 GHz. A 0.7 deg shift moves an edge by 0.39 ps, so linear interpolation of edges narrower than the grid misplaced them by a comparable amount.

## 3. Fix

The grid now holds at least 1024 points a carrier period (0.1 ps at 10 GHz). The same waveforms read -38.26 and -35.25 dBc with 1 ps edges, and the tests in tests/test_measure.py hold the root-sum-of-squares result within 0.15 dB.
