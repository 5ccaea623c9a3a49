# doubler: limiter hold gives a quarter of the swing

## 1. Failure

After the offset DAC was moved to a tap of the limiter load, hold_i = 1 left only 0.09 V of static differential at ip/in. That is too little to switch the HBT quad of the XOR fully.

## 2. Cause

The hold current was steered into the emitter of the DAC cascode on the n side, whose collector now sits at the tap (a quarter of the load at the time), so only that part of the load carried it.

## 3. Fix

The hold current has its own cascode with its collector on the limiter output, and a spare cascode with the emitter tied to the base loads the other output the same way. The static differential in hold is now 0.34 V.
