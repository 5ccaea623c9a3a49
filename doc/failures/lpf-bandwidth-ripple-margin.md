# lpf: bandwidth margin on the rippled tuning curve

## 1. Failure

With the model's tuning curve made to follow the oscillator runs (doc/failures/model-tuning-curve-ripple.md), the `loopgain` bench at tt read 2.017 to 2.594 MHz over the temperature swing, with at least 59.2 deg. That is over the 2.5 MHz row. The aim was 10% from both rows at every corner, that is 1.65 to 2.25 MHz, with at least 55 deg of phase margin.

## 2. Cause

The unity-gain frequency follows the local tuning slope almost in proportion, and the slope between adjacent oscillator runs over the tuning voltages reached spans 131.6 to 173.3 MHz/V at tt, 163.8 to 179.3 MHz/V at slow and 101.3 to 155.2 MHz/V at fast. At fast alone the greatest bandwidth is 1.49 times the least. Over the three corners it is 1.56 times, where 10% from both rows allows 1.36.

A filter changes this ratio very little. The model's open loop was worked at every point of the three temperature swings for R1 from 0.85 to 1 times, C1 from 0.6 to 1.5 times, and C2, R3 and C3 from 0.5 to 2 times their values of that time. The least ratio over the three corners was 1.53 with 55 deg and 1.47 with 48 deg, because a steeper fall of the gain at the crossing costs phase margin. Scaling the filter or the pump current moves the whole range but keeps the ratio, so the best centring leaves about 3% to each row.

## 3. Fix

R1 was cut from 2.98 to 2.65 kohm (l from 11.33 to 10.05 um) and C1 raised from 128.7 to 142.3 pF (95 to 105 units) to keep the zero at 422 kHz and the margin at 60 deg or more. The pump stays at 600 uA. The pump and PFD figures were taken on the MMD's own feedback edge in the same change (doc/failures/model-step-static-offset.md), which raised the mean pump gain by 2 to 4%. The following table gives every attempt.

| Attempt | Change | Least / greatest bandwidth, least margin | Run |
|---|---|---|---|
| 1 | spline tuning curve, R1 2.98 kohm, C1 128.7 pF, pump on a kit inverter | tt 2.017 / 2.594 MHz, 59.2 deg | `signoff sim signoff/pll.toml loopgain --corner tt` |
| 2 | all five filter values searched in the model | ratio at least 1.53 with 55 deg, 1.47 with 48 deg | model, block runs of attempt 1 and the 35 mV grid at slow and fast |
| 3 | R1 2.65 kohm, C1 142.3 pF, pump on the MMD's edge | tt 1.881 / 2.431 MHz, 61.3 deg; slow 2.171 / 2.388 MHz, 62.5 deg; fast 1.546 / 2.314 MHz, 60.5 deg | `signoff sim signoff/pll.toml loopgain`, each corner |
| 4 | the same filter after the varactor taps were raised by 60 mV and the pump redrawn with its replica | tt 1.917 / 2.501 MHz, 61.3 deg; slow 2.184 / 2.501 MHz, 59.7 deg; fast 1.591 / 2.313 MHz, 59.5 deg (the 2.5 MHz row missed at tt and slow) | `signoff sim signoff/pll.toml loopgain`, each corner |
| 5 | R1 2.54 kohm (l 9.64 um), C1 kept | tt 1.854 / 2.422 MHz, 61.7 deg; slow 2.116 / 2.425 MHz, 60.4 deg; fast 1.543 / 2.242 MHz, 58.9 deg | model, the block runs of attempt 4 with R1 scaled by 0.96 |

Attempts 3 to 5 are model figures with schematic block-run parameters. With attempt 5 the rows (1.5 to 2.5 MHz, 55 deg) are met with 2.9% to the lower row (fast) and 3.0% to the upper row (slow), but 10% from both rows is out of reach with a passive filter. It needs a tuning curve with less ripple, for example more varactor slices with closer taps or slices whose C-V transitions overlap, which belongs to the oscillator. Listed as loop_bandwidth_margin.

The planted fault tests/faults/lpf_r1_width.patch was made again for the new R1 (drawn 2 um wide, half its value). On a patched copy of attempt 3 the `loopgain` bench at tt read 1.168 to 1.456 MHz with 48.6 deg, so the row bandwidth_typical (at least 1.5 MHz) catches it; the sign-off run's fault stage reruns it on attempt 5.
