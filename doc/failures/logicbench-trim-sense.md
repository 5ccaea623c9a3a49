# logicbench: quadrature trim searches away from its balance

## 1. Failure

In the logic bench (`benches/logic.py`, case `offsets_seeded` of the cold start at 250 MHz, model at the tt figures) the quadrature trim ended with trim_error set and the mid code 16 kept, although the doubler model's quadrature error at code 16 was 0 deg and its balance code lay inside the trim range. In the model each pass of the trim runs to code 31.

## 2. Cause

The trim search keeps a trial bit when dc_dec is high in the first pass, so it assumes that a higher trim code lowers the XOR average (doc/logic.rst, section 5). The doubler does the opposite. benches/blocks/doubler.sp at tt reads an average XOR output of -53.4 mV at trim code 0 and +19.1 mV at code 31 (schematic), and dutycmp decides high when dp averages above dn. Every decision above the balance code therefore raises the code further, and the pass ends at code 31.

The offset searches make the same assumption, and there it holds: with hold_q and Q at polarity 1 the average read +5.73 mV at I code 16 and -9.54 mV at code 48, and with hold_i and I at polarity 1, +7.88 mV at Q code 16 and -7.63 mV at code 48 (run logicbench/dacsign of benches/blocks/doubler.sp at tt, schematic).

## 3. Fix

The trim search now inverts its decision (the kept bit is `decision ^ second_pass ^ trim` in rtl/calibration_search.sv), so dc_dec high in the first pass clears the trial bit. The same cold start then ended with trim code 15 and trim_error clear. The doubler model of the bench follows the transistor sense of both codes.
