# vco bench: start-up kick too large

## 1. Failure

The first transients started the oscillator with `.ic v(lp)=1.55 v(ln)=1.45`. The tank opened at 0.91 V differential, more than twice its final amplitude, and the measured frequency drifted by 14 MHz over the first 3 ns, so a 1 ns settling time left errors of several MHz between runs.

## 2. Cause

The .ic holds the tank nodes apart during the operating point, and the coil, with only its 2.5 Ω series loss, carries 40 mA at the release. That current stores far more energy than the running tank.

## 3. Fix

The bench sizes the kick so that the coil current holds the energy of a 0.4 V differential swing (about 40 mV at Q 10 and 33 mV at Q 12). The frequency is then within 1 MHz of its settled value after the first cycle and within 0.3 MHz after 1 ns. The start-up run keeps a 1 mV kick, which stands in for noise.
