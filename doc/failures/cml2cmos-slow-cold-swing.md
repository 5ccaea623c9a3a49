# cml2cmos: no output at the slow and cold corner

## 1. Failure

fbdiv_count.sp at the slow corner and -40 °C (ss, vdd 1.14 V, vcc 1.425 V) gave no fb edge at 5 GHz or at 6 GHz. The div2 outputs were correct (0.44 V a side), but the converter output only swung between 0.73 and 1.16 V, and its second stage reached 0.82 V at most. With the keeper removed it still failed at 6 GHz.

## 2. Cause

The first and second stages used 0.5 µm NMOS and 1 µm PMOS devices. At the slow and cold corner the thresholds rise while vdd falls, so these stages could not charge their loads within one half period of the 1.25 to 1.5 GHz input.

## 3. Fix

Every stage of the converter is twice as wide (1 µm NMOS and 2 µm PMOS in the first and second stages, 2 µm and 4 µm at the output). The slow and cold run then counts 20 input cycles per fb period at 6 GHz, with a delay of 637 ps from the input edge to fb. The keeper pair is unchanged.
