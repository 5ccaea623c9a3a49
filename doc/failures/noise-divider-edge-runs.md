# noise: divider edge runs from the tank's samples

## 1. Failure

The first transient of the feedback divider for its edge jitter was driven from the plain oscillator run's lp and ln samples through PWL sources. At tt it stopped at 69 fs with "Timestep too small" in an HBT of the bias cell. Started 20 ps in, it ran, but took 171 s of CPU for 26,512 time points over 34 ns. The reference edges, placed on the plain run's fb edges, also landed 2.4 ns away from the divider's own fb edges, so the PFD on fb never reset as it does in lock. The first noise integration, from 1 MHz to 1 THz, gave 535 fs at fb at tt.

## 2. Cause

The kicked start moves the tank by 25 mV in the first 62 fs, and ideal sources pass that step to the vcobuf and the bias. Every PWL sample is a break point, so the 5,894 samples of each source set the time steps. The plain run's first fb crossing is a start-up glitch at 16 ps, which set the reference off the later edges. The divider started 20 ps in also counts from another state, so its own fb edges came 0.62 ns (three input cycles) after the plain run's. Below about 100 MHz the noise at the div2 outputs rises behind the gate-bias resistors and the MIM couplings of the next clock inputs, and the stage's small-signal gain at the frozen bias multiplies it, while the edge's slew does not see that gain. This is the trap described in noise-limiting-chain-gain.md.

## 3. Fix

The divider is driven by a sine with the tank's common mode, amplitude and frequency over the last 6 ns of the plain run. This takes 25.7 s of CPU and 3,528 points for 22 ns at tt. The PFD's reference input follows fb through an ideal voltage source, so the PFD resets every cycle and loads fb as in lock. Each edge's noise is integrated from 125 MHz (half the fb rate) to 100 GHz, which is the band of the other additive stages. The level at 125 MHz stands in for everything below it. This gives 392 fs at fb at tt (run build/noisediv/dev_tt, schematic, estimate).
