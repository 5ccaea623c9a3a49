# vco: transient aborts with Nx=16 core devices

## 1. Failure

With the core npn13G2 at Nx=16, every transient of benches/vco.py stopped within 0.2 ps of the start with "Timestep too small", naming a VBIC instance (a buffer device at tt, a core device at slow and fast). The same deck ran with Nx=8 and Nx=12. Gear integration, a larger itl4, gmin and rshunt made no difference, and it failed with and without the start-up .ic.

## 2. Cause

Not found. Only the Nx of the two core devices differed between the passing and the failing decks.

## 3. Fix

The core uses Nx=12, which gives 45 mS of gm at 1.4 mA against 47 mS at Nx=16.
