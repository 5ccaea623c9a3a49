# Loop: CPU time of the whole transistor core

## Failure

The whole core at tt ran at about 40 ms of CPU a time point at a 5 ps step (runs of 10 ns and
30 ns of the core with ngspice directly). The lock run needs about 1.2 us, 240,000 points and
so about 2.7 hours, beyond CI's 120 minutes.

## Cause

The kit's PSP MOSFET model costs about 13 us per device per Newton iteration on this machine,
whether or not the device switches, and the core held about 950 MOSFETs. fcount (362, ten kit
flip-flops) and the doubler (150, mostly control inverters) were the largest. Neither KLU
(about 5% faster) nor looser step control changed the figure much, because the 5 ps step limit
sets the number of points.

## Fix

fcount was rebuilt from its own static toggle stages (133 MOSFETs), the doubler's control was
reduced (80), and the PFD's lock samples were rebuilt (130 in all), which brings the core to about
750. That is not enough: the loop bench runs outside CI (`make lock`) and the lock rows stay
pending until the count and the run length come down further.

The core was then redrawn cell by cell against a budget of 300 MOSFETs: the PFD of its own
flip-flops (44), a lean pump (17), fcount as a five-bit gated prescaler (40), the E-TSPC div23
(18 each), the oscillator's bank driven by the logic's true and complement bits (16), and the
doubler's offset DACs as resistor ladders (34). The core holds 272 MOSFETs. The decks also start
from an operating point at full supply, which saves the 30 to 50 ns of bias and oscillator
start-up that the supply ramp cost, and the loop starts from a 50 ps phase step at the lock
voltage found at the deck's own step, so it settles within about 1 us.
