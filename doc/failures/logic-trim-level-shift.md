# logic: level shift offset stays in the trim result

## 1. Failure

An Icarus run of the trim search around a comparator stand-in with 3 codes of offset ahead of the swap and 2 codes after it kept trim 6 for a balance at code 9.

## 2. Cause

The swap reverses the comparator's inputs after the level shift. The second pass cancels the comparator's own offset, but the level shift's offset reverses with the signal and stays in both passes. Its 3.4 mV at 1 sigma is about 2 trim codes, or 1.2 deg of quadrature error.

## 3. Fix

None in the logic, which follows the two-pass trim. The residue changes the 10 GHz duty and not the 5 GHz subharmonic. It can be removed only by a swap ahead of the level shift, which the comparator cell would have to carry.
