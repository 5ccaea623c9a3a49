# noise: pump above its share of the jitter budget

## 1. Failure

The pump gave 130 fs of the 183 fs doubled-mode estimate at tt and 159 fs at slow, against about 40 fs in the jitter budget of Architecture §4. Its output noise with both switches on is 42 pA/√Hz at 1 MHz. It stays at that level up to some 20 MHz and falls to a floor of 16 pA/√Hz above 100 MHz.

## 2. Cause

A run with 1 µF from the sink mirror's gate (xcp.nb) to ground and from iref_cp to vdd brought the noise to 16 pA/√Hz, and the capacitor on iref_cp alone changed it by less than 3%. Most of the noise therefore comes from the sink's reference branch (XMR2, XRC, XMC3, XMR3), which the six-fold sink mirror multiplies. The estimate also counted all of the pump's noise at the on-fraction (0.05). The reference branch's noise is slow against the 0.2 ns pulse, so each pulse carries one sample of it and its density at low frequency scales with the square of the on-fraction. Only the white floor, whose bandwidth is far above the reference, scales with the on-fraction itself.

## 3. Fix

The estimate now counts the noise up to the level at 1 GHz with the on-fraction and the excess over it with the on-fraction squared. With the model's loop this takes the pump from 138 fs to 59 fs at tt and from 159 fs to 68 fs at slow (runs build/noisediv/tt and build/noisediv/slow, schematic, estimates). That is still above the 40 fs of the budget. Nothing has changed in the pump yet. Filtering nb (an rppd and cap_cmim low-pass) or a larger reference branch with a smaller mirror ratio would reduce it. The estimate stays well inside the specification's 1.5 ps, so the row is not at risk, but the pump's share of the budget is recorded as open.
