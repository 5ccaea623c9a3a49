# windoubler

windoubler is a 10 GHz sampling-clock PLL for a time-interleaved ADC, designed at transistor
level on IHP SG13G2. An npn13G2 LC oscillator at 5 GHz is locked to a 250 MHz reference by a
charge-pump loop of 2 MHz bandwidth. An RC-CR quadrature network, a limiter in each phase and a
CML XOR double the oscillator to 10 GHz. A mode bit selects a 5 GHz bypass path for the ADC's
half-rate mode.

Every analog block exists as transistors on the kit, and the whole transistor loop locks at tt
in the sign-off run. The core holds 279 PSP MOSFETs. The control logic is synthesisable
SystemVerilog, and an edge-by-edge model of the loop, fitted to block runs at each corner, gives
the loop's bandwidth, margin, lock time and a jitter estimate. The doubler's layout, the logic's
flow, the corner crossings and the datasheet are still to come (see `signoff/pending`).

## 1. Block diagram

The loop and the output path are shown below. Leaf cells are xschem schematics in `xschem/`,
and the levels above are hand-written SPICE in `spice/core.sp` (`phase`, `osc` and `core`) and
`spice/fbdiv.sp`.

```
ref ──► pfd ──► cp ──► lpf ──vtune──► vco ◄── coil (pi model)
         ▲                              │
         │                              ├─► vcobuf ─► div2 ─► div2 ─► cml2cmos ─┬─► div23 ─► div23 ─┐
         │                              │                                       └─► fcount          │
         └─────────── fb 250 MHz ───────┼───────────────────────────────────────────────────────────┘
                                        │
                                        └─► vcobuf ─┬─► doubler ─┬───► outbuf ─► out_p, out_n
                                                    │   10 GHz   │       ▲
                                                    └─► bypass ──┼───────┘ 5 GHz
                                                                 └─► dutycmp ─► decision to the logic
```

The logic drives the band, trim, offset, mode and hold bits with their complements from its
register outputs, holds the PFD in reset (pfd_rst) and ties vtune to vpreset (preset) during the
band search.

## 2. Results

Every figure below is from the schematic netlists (with estimated wire loads), not from an
extracted layout. Figures of the model bench and the logic bench come from the model with
parameters taken from schematic runs, and say so. Each names the run that made it.

The sign-off figures are from a clean-clone `.ci/run` of 21 December 2026 (run C, commit
4b8cb0d, `signoff run signoff/pll.toml`, empty HOME, 8 cores), which ended SIGNOFF OPEN with every
failure in `signoff/pending`. A figure that names run B comes from the clean-clone run of 20
December (commit 5b53cf3), before the whole deck was cut to 220 cycles. The block figures are
from the block benches.

### 2.1 Sign-off rows

The following table gives every row of this configuration at each corner, from run C
(schematic; model rows from the model). Rows of the
logic's flow and the drawn doubler have no bench yet, and they and every missed row stand in
`signoff/pending`.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| osc_low | vco.f_low_ghz | 4.491 | 4.2894 | 4.7193 | at most 4.88 GHz |
| osc_high | vco.f_high_ghz | 5.6666 | 5.4396 | 5.9201 | at least 5.12 GHz |
| band_overlap | vco.overlap_min_pct | 71.6 | 71.4 | 72.5 | at least 30 % of a band |
| subharmonic | doubler.subharmonic_dbc | - | - | - | at most -35 dBc |
| subharmonic_stretch | doubler.subharmonic_dbc | - | - | - | at most -45 dBc (stretch) |
| ref_spur | pump.ref_spur_dbc | -74.17 | -66.56 | -74.35 | at most -38 dBc |
| jitter | model.jitter_ps | 0.1541 | 0.2138 | 0.1282 | at most 1.5 ps rms |
| jitter_stretch | model.jitter_ps | 0.1541 | 0.2138 | 0.1282 | at most 1.0 ps rms (stretch) |
| jitter_bypass | model.jitter_bypass_ps | 0.1535 | 0.2128 | 0.1274 | at most 1.5 ps rms |
| bandwidth_min | model.bw_min_mhz | 2.196 | 2.312 | 2.09 | at least 1.5 MHz |
| bandwidth_max | model.bw_max_mhz | 2.386 | 2.474 | 2.113 | at most 2.5 MHz |
| phase_margin | model.pm_min_deg | 60.04 | 60.6 | 60.39 | at least 55 deg |
| lock_time | model.lock_us | 18.66 | 18.66 | 18.66 | at most 30 us |
| lock_time_bypass | model.lock_bypass_us | 16.914 | 16.914 | 16.914 | at most 30 us |
| settle_lock | model.settle_locked | 1 | 1 | 1 | at least 1 |
| model_agreement | model.settle_error_pct | 2.92 | 2.94 | 5.71 | at most 20 % of the step |
| lock_typical | loop.locked | 1 | - | - | at least 1 at tt |
| lock_corners | loop.locked | 1 | 1 | 1 | at least 1 |
| model_vs_transistors | loop.step_error_pct | 5.94 | - | - | at most 20 % of the step |
| count | cycles.count | 20 | 20 | 20 | exactly 20 |
| correction_sign | cycles.sign_ok | 1 | 1 | 1 | at least 1 |
| power | cycles.power_mw | 31.103 | - | - | at most 34.5 mW at tt |
| power_bypass | cycles.power_bypass_mw | 24.406 | - | - | at most 34.5 mW at tt |
| logic_bench | logic.failures | 0 | - | - | at most 0 at tt |
| logic_cases | logic.cases | 17 | - | - | at least 8 at tt |
| logic_reset | logic.reset_unknowns | 0 | - | - | at most 0 at tt |
| flow_violations | flow.route_violations | - | - | - | at most 0 at tt |
| flow_setup | flow.setup_slack_ns | - | - | - | at least 0 ns at tt |
| flow_hold | flow.hold_slack_ns | - | - | - | at least 0 ns at tt |
| logic_power | flow.power_mw | - | - | - | at most 1.5 mW at tt |
| vco_device_voltage | vco.vmax_lv | 1.233 | 1.2 | 1.292 | at most 1.32 V |
| outbuf_leakage | outbuf.leak_dbc | -91.7433 | -87.5896 | -97.0018 | at most -55 dBc |
| dutycmp_device_voltage | dutycmp.vmax_lv | 1.22294 | 1.16474 | 1.28479 | at most 1.32 V |
| dutycmp_decision | dutycmp.decisions_ok | 1 | 1 | 1 | at least 1 |
| bias_device_voltage | devices.vmax_bias | 1.2 | 1.14 | 1.26 | at most 1.32 V |
| vcobuf_device_voltage | devices.vmax_vcobuf | 0.9908 | 0.9814 | 1.0326 | at most 1.32 V |
| div2_device_voltage | devices.vmax_div2 | 1.0901 | 1.0277 | 1.1431 | at most 1.32 V |
| cml2cmos_device_voltage | devices.vmax_cml2cmos | 1.2417 | 1.1721 | 1.3048 | at most 1.32 V |
| doubler_device_voltage | devices.vmax_doubler | 1.2199 | 1.1601 | 1.2777 | at most 1.32 V |
| bypass_device_voltage | devices.vmax_bypass | 1.2019 | 1.1419 | 1.2618 | at most 1.32 V |
| outbuf_device_voltage | devices.vmax_outbuf | 1.2027 | 1.1423 | 1.2629 | at most 1.32 V |
| pump_sign | pump.sign_ok | 1 | 1 | 1 | at least 1 |
| pump_release_step | pump.release_step_mv | 1.543 | 1.812 | 2.926 | at most 5 mV |
| logic_calibration | logic.calibration_failures | 0 | - | - | at most 0 at tt |
| bandwidth_typical | loopgain.bw_min_mhz | 2.196 | - | - | at least 1.5 MHz at tt |

The row bandwidth_typical is the target of the planted filter fault. In run C it read the
model bench's figure; it now reads the `loopgain` bench, which makes the model bench's block
runs and loop figures alone, so that the fault reruns a short bench, and which gave the same
2.196 MHz at tt in a run of that bench alone (13.5 minutes). With the present filter the fault's R1 of 1.33 kohm reads 1.168 MHz at tt (`loopgain` bench on a patched copy). The power rows bind at tt only; the cycles bench also gives 38.12 mW (30.13 mW in bypass) at
fast. The step comparison model_vs_transistors is printed at tt only, where the whole deck runs
(listed for slow and fast). The pump's reference spur is -74 dBc at tt with 335 uV of 250 MHz on vtune. The project rows
after `power_bypass` hold design review findings R5, R7, R8, F2 and F3. The outbuf bench also
gives 363, 354 and 367 mV peak differential at 10 GHz into 200 fF per side (tt, slow, fast),
and the vco bench a drift of -23 to -26 ppm/K from -40 to 125 C at tt, which the varactor covers
with 0.23 band steps to spare at tt, 0.14 at slow and 0.03 at fast (range in band steps either
side of vpreset at 4.88 and 5.12 GHz). After run C the lower four varactor taps were raised by
60 mV (commit 69df273), which gives 0.28, 0.29 and 0.21 band steps at tt, slow and fast
(`signoff sim` of the vco bench, schematic), and the row vco_range now holds this figure at every
corner. The oscillator then runs about 8 MHz lower at a given vtune, and Kvco at code 15 and tt
reads 156.5, 157.1, 167.7, 131.4 and 53.2 MHz/V at 0.3 to 0.9 V, so the model and loop figures
of run C predate the change. The following table gives the loop figures of the loopgain bench's
script (`benches/model.py --loop-only`, run by hand at each corner on commit 69df273, model with
schematic parameters), with run C's model bench in brackets.

| Figure                                   | tt                     | slow                   | fast                   |
|------------------------------------------|------------------------|------------------------|------------------------|
| band, lock voltage                       | 15, 0.516 V (15, 0.469 V) | 8, 0.366 V (9, 0.522 V) | 22, 0.398 V (23, 0.560 V) |
| Kvco at the lock voltage                 | 145.6 MHz/V (143.7)    | 191.1 MHz/V (174.3)    | 133.4 MHz/V (159.1)    |
| bank at vpreset                          | 4.534 to 5.567 GHz     | 4.331 to 5.344 GHz     | 4.762 to 5.811 GHz     |
| vtune over calibration and swing         | 0.243 to 0.601 V (0.198 to 0.562) | 0.216 to 0.561 V (0.361 to 0.538) | 0.387 to 0.554 V (0.311 to 0.482) |
| bandwidth, least / greatest              | 2.317 / 2.443 MHz (2.196 / 2.386) | 2.237 / 2.329 MHz (2.312 / 2.474) | 2.017 / 2.109 MHz (2.090 / 2.113) |
| phase margin, least                      | 60.05 deg (60.0)       | 58.93 deg (60.6)       | 58.77 deg (60.4)       |
| tuning-node capacitance at 2 MHz         | 4.89 pF                | 5.19 pF                | 5.81 pF                |

The oscillator was also run at two corner crossings of Specification §15, where its margins are
thinnest, and each case is kept as a project row at its corner with `at`. Before the taps were
raised, the range margin at slow models and -40 C was -0.08 band steps
(`doc/failures/vco-range-cold-slow.md`). The following table gives the vco bench at the crossings
after the change (schematic, `signoff sim signoff/pll.toml vco --corner slow --at temp=-40` and
`--corner fast --at temp=125 --at vdd=1.14`, commit 69df273). The last column adds vcc at its low
end, which `at` can also set, and has no row.

| Figure                                   | slow, -40 C      | fast, 125 C, vdd 1.14 V | same, vcc 1.425 V |
|------------------------------------------|------------------|-------------------------|-------------------|
| range margin, band steps (at least 0)    | 0.17             | 0.33                    | 0.32              |
| range above / below vpreset, 4.88 GHz    | 1.36 / 1.47      | 1.54 / 1.52             | 1.54 / 1.52       |
| range needed, 4.88 GHz                   | 1.18             | 1.18                    | 1.20              |
| loop gain at code 31 / code 15           | 3.21 / 3.88      | 2.88 / 3.47             | 2.77 / 3.34       |
| start-up time                            | 1.79 ns          | 1.84 ns                 | 2.03 ns           |
| bank ends                                | 4.301 to 5.455 GHz | 4.703 to 5.904 GHz    | 4.702 to 5.903 GHz |
| least band overlap                       | 70.4 %           | 74.5 %                  | 74.5 %            |
| drift at 4.88 / 5.12 GHz                 | -28.5 / -31.4 ppm/K | -22.7 / -24.4 ppm/K  | -23.2 / -24.9 ppm/K |
| vmax_lv                                  | 1.200 V          | 1.200 V                 | 1.200 V           |
| vcc current of the oscillator            | 2.69 mA          | 3.21 mA                 | 3.08 mA           |

The rows vco_range_cold_slow and vco_startup_cold_slow hold the first column at 0 band steps and
a loop gain of 3, and vco_range_hot_fast the second at 0 band steps. The two crossings add two
runs of the vco bench to a sign-off run, each about 5 to 6 CPU-minutes on one core (user time of
these runs). The start-up gain falls with temperature, not with the cold crossing, so the hot
cases (2.02 at slow, 2.77 to 2.88 at fast models and 125 C) stay below 3 under the open item
vco_startup_gain. At fast
models and 125 C the oscillator draws 3.08 to 3.21 mA from vcc in this bench, whose tail mirror
is fed from an ideal 100 uA, against a budget of 3.0 mA.

The pump was redrawn after run C, with a replica that sets the sink (section 2.5), and the row
pump_match was added. The following table gives the pump bench's rows for the redrawn pump, from
runs of that bench alone (`signoff sim signoff/pll.toml pump`, schematic, 21 December 2026).

| Row               | Figure                | tt     | slow   | fast   | Limit          |
|-------------------|-----------------------|--------|--------|--------|----------------|
| pump_match        | pump.match_worst_pct  | 2.037  | 1.302  | 0.665  | at most 3 %    |
| ref_spur          | pump.ref_spur_dbc     | -77.57 | -71.98 | -70.15 | at most -38 dBc |
| pump_sign         | pump.sign_ok          | 1      | 1      | 1      | at least 1     |
| pump_release_step | pump.release_step_mv  | 0.524  | 1.205  | 2.963  | at most 5 mV   |

The match is taken from the static UP and DN currents with the pump's own bias cell, in 50 mV
steps over the vtune range that the loop can reach at the corner with margin: 0.15 to 0.65 V at
tt, 0.20 to 0.60 V at slow and 0.15 to 0.60 V at fast. The model bench reaches 0.198 to 0.562 V
at tt, 0.361 to 0.538 V at slow and 0.311 to 0.482 V at fast (section 2.3), and the extra room
at the bottom allows for a re-centred tuning curve. The worst point is the bottom end at every
corner. The same bench with the pump of run C gave lead and lag figures of 80.7 and -35.8 mV at
slow against 70.7 and -51.3 mV now, so the redrawn pump does not add to that asymmetry.
The planted fault pump_swapped still applies to the redrawn pump and gave sign_ok 0 at tt (lead
and lag -60.1 and 74.6 mV) in a run of the pump bench on a patched copy.

The project row `output_swing` (design review M6) was added after run C. Its bench
(`benches/output.sp`) drives outbuf from the doubler as in the core, with the vcobuf driven by
the tank's swing and the bypass attached, at mid codes. In runs of that bench alone
(`signoff sim`, schematic) it gives 378, 318 and 394 mV peak differential at 10 GHz into 200 fF
a side at tt, slow and fast, in 17 to 20 s of wall time a corner.

### 2.2 Lock

The loop bench (`benches/loop.py`) first finds the band and the lock voltage of its corner
from oscillator runs of the core's oscillator, buffers and their loads at the deck's own
6.25 ps step: a successive approximation on the band at vpreset, a check of both neighbours,
and a quadratic through three tuning voltages, refined once about its first answer. At tt it
then runs the whole transistor deck from an operating point at full supply, with every filter
node at the lock voltage and the PFD held in reset until the first reference edge, which leads
the feedback by 50 ps. Lock is judged by the criterion of Architecture §6: no cycle slip, 20
oscillator cycles in every feedback period, and a drift of the phase error below 2 ps over the
last 100 reference cycles.

The following table gives the figures of the whole deck at tt from the `loop` bench of run C
(schematic), which stops the deck 220 reference cycles after the step, beside those of run B,
which stopped it after 270.

| Figure                                     | run C, 220 cycles                | run B, 270 cycles     |
|--------------------------------------------|----------------------------------|-----------------------|
| band, vpreset, lock voltage                | 15, 0.450 V, 0.469 V             | same                  |
| Kvco at the lock voltage                   | 143.7 MHz/V                      | same                  |
| oscillator over 20 ns before the loop acts | 5.00033 GHz, against 5.00000 GHz | same                  |
| locked                                     | 1                                | 1                     |
| static phase error                         | -27.9 ps                         | -27.4 ps              |
| drift of the phase error, last 100 cycles  | 1.13 ps                          | 0.64 ps               |
| settled within 2 ps of the static error    | 0.332 us after the step          | 0.372 us              |
| cycle slips                                | 0                                | 0                     |
| model against the deck (step_error_pct)    | 5.94 %                           | 7.43 %                |
| time points, ms a point                    | 144,907, 24.0 ms                 | 177,507, 24.7 ms      |

In run C the model's settled error was -11.7 ps against the deck's -27.9 ps, because its pump
and PFD figures were taken with a kit inverter on fb. On the MMD's own edge the model is expected
at -30.6 ps (section 2.3.1). The step comparison takes each response about its own settled error
(section 2.3); the step reaches the PFD as 29.8 ps,
57.6 ps from the deck's settled error, because the reference's inverter delays the reference
edge (listed).

The static error of about -27 ps agrees with the pump's net charge at zero phase error in the cp
block bench (-17.7 fC a cycle at 0.45 V, which 600 uA cancels in 29.5 ps). The lock
transient is plotted in `doc/img/lock_transient.png` from the same run.

The whole deck takes over 30 minutes a corner, so at slow and fast the bench prints `locked`
from two runs, as Specification §12 allows. The settling run has the Verilog-A oscillator and
the XSPICE divider fitted at the corner (frequency at the lock voltage, tuning gain, the
tuning node's 4 to 5 pF, the divider's delay, and the model's own frequency at the deck's step)
around the transistor bias, PFD, pump and filter. Ten reference cycles of the whole transistor
core follow, started from the preset with a lead, a lag and no phase error. `locked` is 1 only
when the settling run locks, every feedback period holds 20 oscillator cycles, and the
correction has the right sign. The bench prints which run made its figures (`whole_deck` is 1
for the whole transistor deck, 0 for the settling run and ten transistor cycles).

The following table gives the loop bench at slow and fast from the same `.ci/run`.

| Figure                                   | slow          | fast          |
|------------------------------------------|---------------|---------------|
| band, vpreset, lock voltage              | 9, 0.457 V, 0.522 V | 23, 0.443 V, 0.560 V |
| Kvco at the lock voltage                 | 174.3 MHz/V   | 159.1 MHz/V   |
| tuning-node capacitance, divider delay   | 4.33 pF, 37 ps | 5.04 pF, 182 ps |
| settling run: locked, drift              | 1, 1.10 ps    | 1, 0.63 ps    |
| settling run: static error, settled in   | -26.2 ps, 0.49 us | 10.8 ps, 0.34 us |
| ten transistor cycles: count, sign       | 20, 1         | 20, 1         |
| locked                                   | 1             | 1             |

The whole transistor deck at slow and fast (`make lock-corners`) was run once outside CI. At
slow it did not meet the criterion: no slip and 20 cycles in every feedback period, but a drift
of 2.15 ps over the last 100 cycles against 2 ps, with a static error of -66.9 ps (177,784
points, 24.8 ms a point with other runs beside it). It started from the lock voltage of the
first, unrefined estimate, which at slow equals the refined one within 1 mV. At fast the deck
was run twice outside CI, once stopped by hand to leave the cores to CI and once stopped by the
bench's 100-minute limit at 1.044 us of its 1.09 us (with a `.ci/run` beside it), so the whole
deck at fast has no result yet. A third attempt at both corners (220 cycles) was started beside
run C at the lowest priority and was stopped by the bench's 110-minute limit at 0.45 us (slow)
and 0.41 us (fast), so it gave no result either.

### 2.3 Model

The model (`windoubler/model.py`) steps the loop from edge to edge. Between events it solves the
filter's state equations exactly for the pump's current and integrates the oscillator's phase
over the tuning curve; divider edges fall where the phase completes 20 cycles, plus the
divider's delay. Its parameters come from block runs that the model bench (`benches/model.py`)
makes at each corner through the sign-off header and netlist: the bank from oscillator runs at
the deck's step, the tuning curve from 21 runs of the lock band 35 mV apart, the drift from runs
at -40 and 125 C, the pump's charge per phase error and the PFD's minimum pulse from the phase
subckt with the MMD itself on fb, the pump's static UP and DN currents from 0.1 to 0.8 V (which
scale that charge at the pump's output voltage), the filter's values from the netlist, the
tuning-node admittance from an AC run of the vco, and the divider's delay. The following table
gives the model bench at each corner (run C, model with schematic parameters; jitter is an
estimate). Its loop figures are those of the filter, pump and tuning curve of that time.

| Figure                                         | tt            | slow          | fast          |
|------------------------------------------------|---------------|---------------|---------------|
| band, lock voltage, Kvco                       | 15, 0.469 V, 143.7 MHz/V | 9, 0.522 V, 174.3 MHz/V | 23, 0.560 V, 159.1 MHz/V |
| settling run: locked, static error             | 1, +0.89 ps   | 1, -26.2 ps   | 1, +10.8 ps   |
| model against the settling run                 | 2.9 %         | 2.9 %         | 5.7 %         |
| lock time from reset, doubled / bypass         | 18.66 / 16.91 us | 18.66 / 16.91 us | 18.66 / 16.91 us |
| jitter, 10 kHz to 100 MHz, doubled / bypass (estimate) | 0.154 / 0.154 ps | 0.214 / 0.213 ps | 0.128 / 0.127 ps |

The step comparison takes each response about its own settled phase error, so that a static
offset of pump and PFD is not counted as loop dynamics; both settled errors are printed. The
model of the settling run takes that run's own oscillator (the Verilog-A model, linear at the
lock search's gain, loading vtune with the fitted capacitance) and starts at the run's measured
tuning offset at the step, so that both answer the same phase step and no frequency step. The
oscillator model's frequency is calibrated by a short run of the settling deck itself with the
PFD held in reset. The lock time comes from the logic running in Icarus under cocotb around the
model, at 244, 250 and 256 MHz, and is judged by the model's phase error (within 10 ps of its
settled value for 100 reference cycles) and by the sequence having finished its calibrations,
whichever is later. The sequence, not the loop, sets it, so it is the same at every corner. The
jitter estimate applies the model's loop to the pump's and the filter's .noise, the crystal
reference's profile, the oscillator's impulse sensitivity from 20 charge kicks with the tank's
device noise, and the additive noise of the output stages. The divider's edge jitter at fb comes
from .noise runs at the instant of each edge that times fb, divided by that edge's slew in a
transient of the divider (392 fs at fb at tt, 700 fs at slow and 241 fs at fast, estimates from
runs of the noise budget alone). The pump's slow noise is counted at the square of its
on-fraction and its wideband floor at the on-fraction. The phase noise by source is plotted in
`doc/img/phase_noise.png` (a run of the noise budget alone at tt with the model's loop).

#### 2.3.1 Loop gain and static error

The tuning curve is a cubic spline through the 21 runs of the lock band, so that its slope
follows the ripple of the staggered varactor slices (period about 0.21 V). Between adjacent runs
over the tuning voltages reached the slope spans 131.6 to 173.3 MHz/V at tt, 163.8 to 179.3
MHz/V at slow and 101.3 to 155.2 MHz/V at fast. The bandwidth follows it, so that over the three
corners the greatest is 1.56 times the least, and no passive filter brings that below 1.47. The
filter is centred to leave about 3% to each row, which is less than the 10% aimed at (listed,
doc/failures/lpf-bandwidth-ripple-margin.md). The following table gives the `loopgain` bench at
each corner with the filter of section 2.5 (`signoff sim signoff/pll.toml loopgain --corner X`,
model with schematic parameters).

| Figure                                                     | tt                | slow               | fast              |
|------------------------------------------------------------|-------------------|--------------------|-------------------|
| tuning slope of the spline at the lock voltage             | 141.4 MHz/V       | 175.8 MHz/V        | 150.2 MHz/V       |
| pump gain UP / DN near lock, MMD edge                      | 726 / 703 uA      | 612 / 604 uA       | 847 / 795 uA      |
| PFD static error, MMD edge / kit inverter                  | -28.41 / -9.28 ps | -63.89 / -39.37 ps | -8.77 / +5.60 ps  |
| vtune over calibration at -40 C, a swing to 125 C and back | 0.195 to 0.554 V  | 0.359 to 0.534 V   | 0.325 to 0.488 V  |
| bandwidth (open-loop unity gain), least / greatest         | 1.881 / 2.431 MHz | 2.171 / 2.388 MHz  | 1.546 / 2.314 MHz |
| phase margin, least                                        | 61.31 deg         | 62.54 deg          | 60.47 deg         |
| closed-loop -3 dB point at the lock voltage                | 3.091 MHz         | 3.632 MHz          | 3.399 MHz         |

The pump and PFD figures are taken on the MMD's own feedback edge, which rises in 55 ps (20 to
80%) against 17.5 ps from a kit inverter. On the inverter's edge the DN pulse at zero skew is
19.4 ps longer than the UP pulse, and on the MMD's edge it is 5.4 ps shorter, so the inverter
hid about 14 fC a cycle of the pump's net UP charge (17.7 fC at 0.45 V with equal pulses, cp
block bench). The following table gives each term at tt against the whole deck's -27.9 ps of run
C (model from the phase-path runs of the `loopgain` bench at tt).

| Term                                                                  | Static error |
|-----------------------------------------------------------------------|--------------|
| pump alone, equal pulses, 17.7 fC over the DN gain of 703 uA          | -25.2 ps     |
| PFD pulses on the MMD's edge, UP 5.4 ps longer (remainder)            | -3.2 ps      |
| model on the MMD's edge, charge balance                               | -28.4 ps     |
| model on the MMD's edge, last 100 of 220 cycles after the deck's step | -30.6 ps     |
| model on the kit inverter's edge, as in run C                         | -11.7 ps     |
| whole transistor deck, run C                                          | -27.9 ps     |

The model's settled error is taken as compare_step takes it, with the filter of run C, and the
deck's includes the same tail of the step, so the model is expected 2.7 ps from the deck at tt.
With the present filter the same model reads -31.0 ps, and the whole deck has not been run with
it. At slow the MMD's edge gives -63.9 ps by charge balance, against
-66.9 ps of the whole deck in its one run outside CI.

### 2.4 Logic

The logic (`rtl/`, described in `doc/logic.rst`) holds the start-up sequencer, the band search
with its neighbour check, the two offset calibrations and the quadrature trim, lock detection by
phase, the reference watchdog and the registers. The lock detector captures the PFD's lock
samples on the falling edge of the reference, away from the edges that clear them, and reads
every reference cycle through synchronisers on both edges of the halved reference clock.
Yosys synthesises the logic to 1,300 generic cells, 205 of them flip-flops. The Icarus reset
test reads no unknown output bit after reset, with or without the reference running. The logic
bench (`benches/logic.py`) runs 17 cases around the model, listed in `doc/logic.rst`, and
all 17 pass in run C. The locked flag rises 1.04 us after the detector can first count a clean
sample, against a bound of 1.11 us, and the band sweep finds every picked band's lock voltage at
least 77 mV inside the varactor range from -40 to 125 C (model).

### 2.5 Blocks

The following table gives the main figures of each block bench at tt (schematic, `make
block-NAME` or the block bench run by hand at each corner).

| Cell     | MOSFETs | Supply current at tt          | Figures at tt                                                   |
|----------|---------|-------------------------------|-----------------------------------------------------------------|
| pfd      | 44      | 0.14 mA vdd                   | minimum UP and DN pulse 177 and 195 ps (259 and 281 ps at slow) with a kit inverter on fb, 190 and 185 ps on the MMD's edge; lock windows 125 ps (reference lead) and 96 ps (feedback lead) |
| cp       | 24      | 1.12 mA vdd                   | 593 and 594 uA at 0.45 V; UP and DN within 1.2% from 0.3 to 0.9 V, and within 2.1% from 0.15 to 0.65 V in the pump bench; vtune step 0.20 mV at preset release |
| lpf      | 0       | none                          | R1 2.54 kohm, C1 142.3 pF, C2 1.33 pF, R3 895 ohm, C3 0.65 pF   |
| bias     | 19      | 0.22 mA vdd, 0.01 mA vcc      | vbt 0.514 V, 99.9 uA into the pump, vpreset 0.450 V; settles in 33 ns after a 3 ns ramp |
| vco      | 16      | 3.0 mA vcc, 0.30 mA vdd       | 4.484 to 5.666 GHz over the bank; Kvco 157 MHz/V at 0.45 V; varactor gates lag vtune by at most 1.3 deg at 2 MHz |
| vcobuf   | 3       | 1.0 mA vcc each               | 331 mV per side into 40 fF; tail at least 0.21 V at slow, -40 C and 1.425 V |
| div2     | 6       | 0.95 mA vcc each              | divides at 5 and 6 GHz, 360 mV peak differential                |
| cml2cmos | 10      | 0.10 to 0.13 mA vdd           | duty 49.1 to 50.7% from 1.075 to 1.5 GHz                        |
| div23    | 18      | 0.27 to 0.30 mA vdd, the pair | MMD divides by 16 to 28 at 5 GHz and by 28 at 6 GHz at every corner |
| fcount   | 40      | 0.27 mA vdd counting          | five bits, exact modulo 32 at 1.25 and 1.5 GHz at every corner  |
| doubler  | 34      | 7.2 mA vcc, 0.03 mA vdd       | 0.345 V peak differential at 10 GHz into the outbuf input from the vcobuf with the bypass attached (0.228 V at slow); subharmonic -62 dBc at mid codes without mismatch; trim 17.2 deg in 0.56 deg steps, XOR zero at code 10.5; offset DAC 0.135 and 0.122 deg a step, +-13.2 and +-9.0 mV (doc/doubler_plan.rst) |
| bypass   | 5       | 1.05 mA vcc in bypass only    | loads the vcobuf by 0.009 dB in doubled mode                    |
| outbuf   | 10      | 5.9 mA vcc                    | see the sign-off rows                                           |
| dutycmp  | 21      | 0.03 mA vcc, 0.007 mA vdd     | one trim code of duty is +-1.68 mV at the comparator            |

The pump steers six source units and six sink units of 100 uA between out and a dummy node. The
sink has no cascode, so that it keeps its current down to 0.15 V of output. A replica of one
unit, with always-on copies of both switches, is held at out by an amplifier that pulls current
from the sink diode's node, so every sink unit carries what a source unit delivers at the
output's own voltage (doc/failures/cp-sink-low-vtune.md). A unity-gain buffer with a PMOS input
pair holds the dummy at out from 0.15 V, within 9 mV up to 0.65 V at tt.

The linear loop of `benches/lpf_loop.py`, from the filter's transimpedance with the oscillator's
tuning node as its load, gives a unity-gain frequency of 1.80 MHz and 61.3 deg of phase margin
at tt with nominal Kvco, and 1.43 to 2.23 MHz with at least 58.4 deg over Kvco +-15% at tt,
slow and fast (`benches/blocks/lpf.sp` run by hand at each corner). These are schematic figures
through a linear model with the pump at its static 600 uA, not the model bench, whose pump gain
near lock is 600 to 850 uA.

### 2.6 Doubler calibration bench

The doubler bench (`benches/doubler.py`) runs the logic's calibrations on the schematic doubler
with the vcobuf, bypass, outbuf and dutycmp wired as in the core, and reads the subharmonic at
the codes that they pick. The vcobuf is driven by the tank's differential swing at the corner,
taken from an oscillator run of the vco on its coil with both tank buffers (band 16, vtune
0.6 V), behind half of the tank's 251 ohm at 5 GHz on each side. vbt comes from the diode-connected stand-in of the block
benches. The widths of the offset and trim codes are read from the doubler's port list and the
pass-difference limits from `rtl/calibration_search.sv`.

Each sample is one ngspice process whose header loads the kit's mismatch sections
(`mos_tt_mismatch`, `hbt_typ_mismatch` and so on) with `.option seed` set from SIGNOFF_SEED.
Every instance then draws its own deviation when the deck is read. alterparam followed by reset
reads the deck again with the same seed, so each of the 69 runs of a sample sees the same
mismatch. At the first decision (Q offset at mid code, I held at polarity 1) the XOR mean read
-21.023, +3.240, -9.692 and -3.560 mV at seeds 1 to 4 and +0.081 mV without mismatch, and
seed 1 read the same -21.023 mV in a run of the bench's first commit.

The searches follow `rtl/calibration_search.sv` and `rtl/sequencer.sv`: the Q offset with I
held, then the I offset with Q held, each at polarity 1 and then 0, and the trim twice with the
comparator's inputs swapped for the second pass. That is 34 decisions. Every decision is a
transistor run. The XOR mean at the decision's codes is read from 1.2 to 2.0 ns after the
operating point, and the comparator is then clocked from that mean as its settled average,
with dc_dec read 4.85 ns after the clock falls. The subharmonic is read at the outbuf output
over eight input periods from 16 ns. The residual of each path is its duty error in degrees
of crossing shift at its picked code, fitted from the held-path runs of its own search
(doc/failures/doubler-bench-dac-settling.md describes the limits of this timing).

The following table gives the figures of `signoff sim signoff/pll.toml doubler --corner tt`
(schematic, commit f563d59). Each sample took 55,752 time points, of which 3,508 are the
oscillator run, and 265 to 348 s of CPU time with two samples side by side on a loaded machine
(4.9 to 6.4 ms a point). By the count of 74 MOSFETs at 0.055 ms a point it is 217 s.

| Seed | subharmonic_dbc | offset_i | offset_q | trim | offset_error | trim_error | Residual I, Q (deg) |
|------|-----------------|----------|----------|------|--------------|------------|---------------------|
| 1    | -14.95          | 7        | 32       | 12   | 1            | 0          | -0.18, -4.26        |
| 2    | -30.64          | 28       | 40       | 18   | 0            | 0          | +0.16, +0.13        |
| 3    | -26.39          | 41       | 19       | 15   | 0            | 0          | +0.01, +0.25        |
| 4    | -22.56          | 32       | 32       | 10   | 1            | 0          | -3.18, -0.67        |
| 5    | -20.32          | 32       | 31       | 16   | 1            | 0          | +7.48, -0.28        |

Every sample misses the -35 dBc row. Seeds 1, 4 and 5 set offset_error, because a pass ends on
a rail: the offset DAC spans less than 4 sigma of the path and comparator offsets
(`doubler_offset_range` and `offset_calibration_range` in `signoff/pending`). Seeds 2 and 3
calibrate without an error bit and leave held-path residuals of at most 0.25 deg, yet the
running doubler drifts to -30.6 and -26.4 dBc over about 10 ns, which the held configuration
does not show (doc/failures/doubler-subharmonic-after-calibration.md). A run without mismatch
(`--samples 0`) picked offset codes 32 and 32 and trim 13, which give -69.9 dBc.

Sign-off runs the bench at tt alone, because the row's samples are drawn at the typical corner.
The following table gives the same figures at slow and fast from `signoff sim` with `--corner
slow --samples 5` and `--corner fast --samples 5` (schematic, commit f563d59), outside CI.
Each sample took 323 to 548 s of wall time.

| Corner | Seed | subharmonic_dbc | offset_i | offset_q | trim | offset_error | trim_error | Residual I, Q (deg) |
|--------|------|-----------------|----------|----------|------|--------------|------------|---------------------|
| slow   | 1    | -9.08           | 9        | 32       | 2    | 1            | 0          | -0.26, -6.44        |
| slow   | 2    | -24.86          | 26       | 44       | 11   | 0            | 0          | +0.26, +0.01        |
| slow   | 3    | -23.00          | 38       | 20       | 6    | 0            | 0          | +0.09, +0.13        |
| slow   | 4    | -15.15          | 32       | 32       | 16   | 1            | 1          | -4.36, -0.85        |
| slow   | 5    | -11.35          | 32       | 28       | 7    | 1            | 0          | +13.31, -0.16       |
| fast   | 1    | -18.47          | 9        | 32       | 21   | 1            | 0          | -0.11, -3.26        |
| fast   | 2    | -35.53          | 28       | 38       | 25   | 0            | 0          | +0.10, +0.11        |
| fast   | 3    | -28.49          | 40       | 18       | 23   | 0            | 0          | +0.01, +0.45        |
| fast   | 4    | -25.69          | 32       | 24       | 19   | 1            | 0          | -2.53, +0.37        |
| fast   | 5    | -25.77          | 32       | 32       | 24   | 1            | 0          | +5.19, -0.30        |

Only seed 2 at fast meets the row. At slow the oscillator on band 16 runs at 4.77 GHz with
320 to 346 mV of swing, the trim ends low in its range at seeds 1, 3 and 5, as
`doubler_trim_range` expects, and seed 4 sets trim_error.

## 3. Simulation time

The CPU time of a transistor deck is set by its number of PSP MOSFETs, about 0.055 ms each a
time point with one run alone and more with eight runs side by side. The core holds 279
(`python3 ../shared/tools/mosfet_count.py` and the loop bench's `mosfets`). The following table
gives the figures of the sign-off run named in section 2.

| Bench or run                      | ms a point, tt | Time points           | Wall time in run C, tt / slow / fast     |
|-----------------------------------|----------------|-----------------------|------------------------------------------|
| loop, whole deck at tt            | 24.0           | 144,907               | 3,845 s with its band search and model runs |
| loop, settling run at slow, fast  | 6.8, 6.1       | 188,260, 187,782      | 3,214 / 3,534 s with ten transistor cycles |
| model (block runs, settling run, lock time, noise) | 6.7 (settling run) | 187,228 (settling run) | 2,651 / 2,711 / 3,090 s |
| cycles (eight whole-core runs)    | 57.8           | about 15,000 a run    | 2,532 / 2,602 / 2,295 s                  |
| pump                              |                | about 12,000 a run    | 461 / 410 / 651 s                        |
| vco                               |                | about 110,000         | 320 / 369 / 377 s                        |
| devices                           |                | 2,400 a run           | 167 / 142 / 187 s                        |
| logic (no corner)                 |                |                       | 448 s                                    |
| doubler, a mismatch sample        | 4.9 to 6.4     | 55,752                | 323 to 431 s at tt (`signoff sim`, two samples side by side) |
| loopgain (tt only, after run C)   |                |                       | 809 s alone (`signoff sim`)              |
| loopgain with the 35 mV grid and the MMD-edge runs |   |                       | 1,157 / 1,296 / 1,136 s alone (`signoff sim`) |

Run C took 6,326 s (105 minutes) on 8 cores: 96 s of set-up, build and pytest, 4,947 s of
benches and 1,282 s of planted faults, of which the filter fault's rerun of the whole model bench took
21 minutes (it now reruns the loopgain bench, which took 13 minutes under `signoff run --only
faults`). Two whole-deck runs outside CI (section 2.2) ran beside
it for its first 80 minutes at the lowest priority, which the run's own count of about 20
processes on 8 cores left some share. The sign-off command starts the benches in the order of
the specification's rows, eight at a time, so the cycles bench at fast started only when the
model bench at tt ended and finished 12 minutes after the whole deck. The benches' wall times
add up to 8.5 hours, so with eight at a time the run is bound by its slots as much as by the
whole deck, and the margin to 100 minutes is small. The run of the previous commit by the
workplace's CI took 5,555 s. Every run of the command benches other than the whole deck starts at a
lower priority, so that the whole deck keeps a core.

## 4. Tools

The project needs the kit's tools on the PATH (ngspice, xschem, OpenVAF, Icarus Verilog and
Yosys), Python 3 with the packages of `requirements.txt` (cocotb among them), and `signoff`, the
sign-off command of this workplace. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, the one list of what is not met or not built yet.

## 5. Use

The following commands do all the set-up and running. Each makes the Python environment in
`.venv` from `requirements.txt` first where it needs one.

| Command             | What it does                                                                 |
|---------------------|------------------------------------------------------------------------------|
| `make test`         | netlists, models, the logic's Icarus and Yosys check, and the pytest suite that `.ci/run` calls |
| `make rtl`          | the logic read by Icarus and synthesised by Yosys with `check -assert`       |
| `make lock`         | the loop bench at tt (whole transistor deck) and the lock transient plot     |
| `make lock-corners` | the whole transistor deck at slow and fast, side by side, outside CI         |
| `make noise`        | the noise budget at tt with the model's loop, and its phase-noise plot       |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints the wall time of each bench run. `make block-NAME` runs
the block bench `benches/blocks/NAME.sp` at tt while a block is designed; netlist the cells it
needs first with `make build/xschem/CELL.spice`.

## 6. Files

The repository is laid out as follows.

| Folder        | Contents                                                          |
|---------------|-------------------------------------------------------------------|
| `xschem/`     | leaf cells                                                        |
| `spice/`      | coil model, feedback divider, analog core, behavioural divider    |
| `va/`         | Verilog-A oscillator for the settling run                         |
| `rtl/`        | control logic in SystemVerilog                                    |
| `benches/`    | sign-off benches, their scripts, block benches, logic testbenches |
| `windoubler/` | measurements, deck pieces, ngspice runs, the model, its noise budget and cocotb harness (product code) |
| `tests/`      | pytest suite, planted faults, model parameter sets (`tests/cases/`) |
| `signoff/`    | sign-off configuration, locked limits, pending list               |
| `doc/`        | design review record, logic datasheet, design failures, plots     |
