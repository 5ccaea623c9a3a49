# Cycles: first phase error in bypass mode

## Failure

In the cycles bench at tt the bypass runs started with phase errors of +251 ps and +51 ps,
not the +100 ps and -100 ps that the preset lead and lag ask for.

## Cause

The first feedback edge is found once, in doubled mode, and both modes use it. With the doubler
powered down the tank is loaded differently, so in bypass mode the first feedback edge comes
about 150 ps later.

## Fix

Each mode now has its own first run (`windoubler/cycles.py`), and the preset phase error of
each run is judged against a run of the same mode with no preset error.
