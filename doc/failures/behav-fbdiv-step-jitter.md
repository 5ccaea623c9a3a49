# fbdiv_va: feedback edge moves with the time step

## 1. Failure

The first fbdiv_va passed the comparator output through adc_bridge, d_fdiv and dac_bridge. With a 1 ps step and a nominal delay of 150 ps, the measured delay from the oscillator crossing to the feedback edge was 152.2 ps, then 152.0, 151.8 and 151.6 ps on successive feedback cycles. The error of up to one time step is comparable to the 2 ps drift limit of the lock check.

## 2. Cause

adc_bridge samples its input only at analog time points, so every event lands up to one time step after the true crossing, and the divider output inherits that error.

## 3. Fix

The counter output now only arms an analog gate. The gate passes a tanh slice of the input, so the feedback rising edge is placed by the input zero crossing itself, then delayed by an ideal line of `delay`. With 2 ps steps the delay reads 100.50 to 100.53 ps at a 5 fF load, and the period 3999.985 to 4000.001 ps. The falling edge still carries the step error, which a rising-edge PFD does not see. The arming delays are derived from `fnom` and hold for inputs from 4 to 6 GHz.
