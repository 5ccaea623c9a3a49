# noise: pump above its share of the jitter budget

## 1. Failure

The pump gives 130 fs of the 183 fs doubled-mode estimate at tt and 159 fs at slow, against about 40 fs in the jitter budget of Architecture §4. Its output noise with both switches on is 42 pA/√Hz at 1 MHz, with a flicker corner near 100 kHz.

## 2. Cause

A run with 1 µF from the sink mirror's gate (xcp.nb) to ground and from iref_cp to vdd brought the noise to 16 pA/√Hz, and the capacitor on iref_cp alone changed it by less than 3%. Most of the noise therefore comes from the sink's reference branch (XMR2, XRC, XMC3, XMR3), which the six-fold sink mirror multiplies. The estimate also counts the pump's flicker noise at the on-fraction (0.05) rather than its square, which overstates the flicker part.

## 3. Fix

None yet in the pump. Filtering nb (an rppd and cap_cmim low-pass) or a larger reference branch with a smaller mirror ratio would reduce it. The estimate stays well inside the specification's 1.5 ps, so the row is not at risk, but the pump's share of the budget is recorded as open.
