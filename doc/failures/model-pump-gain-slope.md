# model: pump gain read from long pulses

## 1. Failure

The first phase-path runs of the model bench at tt read the pump currents from the change in net
charge per cycle between equal inputs and a feedback 600 ps late or early. They gave 508 uA for
UP and 404 uA for DN, a 23% mismatch that the pump bench's static currents (within 1%) do not
show, and a loop far slower than the settling run.

## 2. Cause

The charge per cycle is not linear in the phase error. Between skews of 0 and 50 ps it grows by
about 750 uA times the skew, between 200 and 600 ps by about 420 uA. With a short difference the
UP and DN pulses both move, because which edge arrives later decides when the reset starts, and
the switch transients add charge that depends on the overlap. A long pulse averages that away.

## 3. Fix

The slopes are taken between 0 and a 50 ps skew on either side, the size of the settling run's
step, with each skew read at the PFD's inputs. With the pump output held by a source, tt gave
811 uA for UP and 694 uA for DN, and the model bench read 2.35 to 2.55 MHz over the temperature
swing, above the specification's 2.5 MHz. A held output carries none of the ripple that C2 sees
in the loop, so the runs now let the pump drive its own filter with vtune held at the lock
voltage. That gives 751 uA and 641 uA, and 2.20 to 2.39 MHz with at least 60.0 deg (model,
run build/model/tt). The small-signal charge gain, not the pump's static 600 uA, sets the
bandwidth, so the margin to 2.5 MHz at tt is 0.11 MHz.
