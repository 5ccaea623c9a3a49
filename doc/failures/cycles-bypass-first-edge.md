# Cycles: first phase error in bypass mode

## Failure

In the cycles bench at tt the bypass runs started with phase errors of +251 ps and +51 ps,
not the +100 ps and -100 ps that the preset lead and lag ask for.

## Cause

The first feedback edge is found once, in doubled mode, and both modes use it. With the doubler
powered down the tank is loaded differently, so in bypass mode the first feedback edge comes
about 150 ps later.

## Fix

Not made yet. The bench needs a first run in each mode. The doubled-mode runs start at +79 ps
and -121 ps as they should. The row this bench judges for sign (correction_sign) is pending for
another cause.
