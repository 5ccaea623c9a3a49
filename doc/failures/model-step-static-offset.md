# Model against the whole deck: static offset in the step comparison

## 1. Failure

The first step comparison of the loop bench took the largest difference of the absolute per-cycle phase errors of the model and the whole transistor deck. Applied to the whole deck of an earlier clean-clone run at tt (loop.txt of that run, 270 cycles from the step), it gave 58% of the step.

After compare_step was changed to take each response about its own settled error (section 3), the two settled errors still differed. In run C the whole deck settled at -27.9 ps and the model at -11.7 ps.

## 2. Cause

The model took the pump's net charge at zero phase error from the phase subckt with a kit inverter on fb, whose output rises in 17.5 ps (20 to 80%). In the loop the feedback edge comes from the MMD's own output, which rises in 55 ps into the PFD. The PFD's DN flip-flop triggers later on the slow edge than its crossing at vdd/2, so the minimum pulses change with the driver. The following table gives the phase-path runs at tt with vtune held at 0.469 V (schematic, block runs of the model bench).

| Feedback driver | UP / DN pulse at zero skew | Net charge at zero skew | Pump gain UP / DN | Static error |
|---|---|---|---|---|
| kit inverter | 177.3 / 196.7 ps | +5.9 fC | 751 / 641 uA | -9.3 ps |
| MMD (div2, cml2cmos, div23 from a 5 GHz CML stand-in) | 190.3 / 184.9 ps | +20.1 fC | 727 / 703 uA | -28.4 ps |

The pump alone, with equal 100 ps pulses, puts out 17.7 fC a cycle of net UP charge at 0.45 V (cp block bench), which the DN gain of 703 uA cancels in 25.2 ps of lead. With the kit inverter the DN pulse is 19.4 ps longer than the UP pulse, which takes out about 12 fC and explains 16.6 ps, so that the model settled at -9.3 ps (charge balance) or -11.7 ps (mean of the last 100 of 220 cycles after the deck's step, as compare_step takes it). On the MMD's edge the UP pulse is 5.4 ps longer, which adds about 2 fC. The missing charge is therefore the feedback edge, not the pump.

The same runs at slow give a static error of -63.9 ps on the MMD's edge, against -66.9 ps of the whole deck at slow in its one run outside CI (make lock-corners), and at fast -8.8 ps.

## 3. Fix

compare_step takes each response about its own settled error (the mean of its last 100 cycles), starts the model that far from its own settled error, and returns both settled errors, which the benches print. The same deck then read 7.4%.

The model bench now takes the pump gains, the minimum pulse, the net current while both pumps run and the PFD offset from three phase-path runs with the MMD itself on fb (blocks.phase_runs with the divider driver). The MMD sets its own edges, so a first run finds them and the reference is moved to each skew. The lock sample delay still comes from the runs with the kit inverter. With the deck's step of 57.7 ps from its settled error and 220 cycles, the model at tt then settles at -30.6 ps against the deck's -27.9 ps (model worked from the phase-path runs above on the run C parameters, not yet from a whole-deck run), and at -31.0 ps with the filter centred later (R1 2.65 kohm, C1 142.3 pF). The first attempt at these runs read 1027 and 967 uA and -48.7 ps, because the MMD runs from the start and pumped DN for 8 ns before the first reference edge; the PFD is now held in reset until half a period before it.
