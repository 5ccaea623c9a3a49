# cp: sink current rose with the output voltage

## 1. Failure

In the lean pump with plain mirrors, the NMOS sink (w 40 um, l 4 um for each 100 uA) gave 196 uA at 0.3 V and 217 uA at 0.9 V of drain voltage at tt, about 10% across the tuning range. A narrower unit (w 10 um) was flatter in saturation but fell to 178 uA at 0.3 V.

## 2. Cause

The halo implants of sg13_lv_nmos keep the output conductance of a long device high, so length alone does not flatten the sink. The PMOS source changes by only 2.2% over the same range.

## 3. Fix

The sink (MSNK) and its reference (MR3) each got a cascode (MC, MC3) whose gate sits 0.2 V above the mirror gate, set by a 2 kohm rppd (RC) in the reference branch. MR3 and MSNK then work at the same drain voltage of about 0.21 V, and the UP and DN currents match within 0.8% from 0.3 to 0.6 V and within 2.0% at 0.9 V at tt.
