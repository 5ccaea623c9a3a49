# windoubler

windoubler is a 10 GHz sampling-clock PLL for a time-interleaved ADC, designed at transistor
level on IHP SG13G2. An npn13G2 LC oscillator at 5 GHz is locked to a 250 MHz reference by a
charge-pump loop of 2 MHz bandwidth. An RC-CR quadrature network, a limiter in each phase and a
CML XOR double the oscillator to 10 GHz. A mode bit selects a 5 GHz bypass path for the ADC's
half-rate mode.

Every analog block exists as transistors on the kit, and the whole transistor loop locks at tt,
slow and fast in the sign-off run. The core holds 293 PSP MOSFETs, as the loop bench counts them
(`mosfets`). The control logic is synthesisable
SystemVerilog, and an edge-by-edge model of the loop, fitted to block runs at each corner, gives
the loop's bandwidth, margin, lock time and a jitter estimate. The doubler is drawn in Magic and
matches its schematic, but the loop's benches still simulate its schematic, because the drawn
wiring costs it a fifth of its swing at tt and a third at slow (section 2.7). The drawn doubler,
extracted, also fails the 5 GHz subharmonic row at slow at any code, and its quadrature zero lies
outside the trim range at every corner, so its calibration ends with trim_error; the
subharmonic figures of this README are the schematic doubler's. The logic's flow, the corner crossings of the
blocks other than the oscillator and the datasheet are still to come (see `signoff/pending`).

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
extracted layout, except those of section 2.7, which come from the drawn doubler's extraction. Figures of the model bench and the logic bench come from the model with
parameters taken from schematic runs, and say so. Each names the run that made it.

The sign-off figures are from a clean-clone `.ci/run` of 22 December 2026 (run K, commit
e790f6b, empty HOME, 8 cores, nothing beside it), which ended in 2,989 s with SIGNOFF OPEN:
every row is met or listed. The rows missed are the four rows of the logic's flow, which has no
bench yet, and the stretch row of the subharmonic, at two of its five samples. The block figures
are from the block benches.

### 2.1 Sign-off rows

The following table gives every row of this configuration at each corner from run K
(schematic; model rows from the model). A range gives the least and greatest of the mismatch
samples, and a dash a corner that the row does not name. Rows of the logic's flow have no bench
yet, and they and every missed row stand in `signoff/pending`.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| lock_typical | loop.locked | 1 | - | - | at least 1 at tt |
| lock_corners | loop.locked | 1 | 1 | 1 | at least 1 |
| model_vs_transistors | loop.step_error_pct | 6.5 | 5.27 | 2.71 | at most 20 % of the step |
| count | loop.count | 20 | 20 | 20 | exactly 20 |
| correction_sign | loop.sign_ok | 1 | 1 | 1 | at least 1 |
| power | loop.power_mw | 33.332 | - | - | at most 34.5 mW at tt |
| power_bypass | loop.power_bypass_mw | 25.257 | - | - | at most 34.5 mW at tt |
| osc_low | vco.f_low_ghz | 4.484 | 4.283 | 4.711 | at most 4.88 GHz |
| osc_high | vco.f_high_ghz | 5.666 | 5.439 | 5.919 | at least 5.12 GHz |
| band_overlap | vco.overlap_min_pct | 73.4 | 73.1 | 74.2 | at least 30 % of a band |
| subharmonic | doubler.subharmonic_dbc | -61.444 to -42.467 | - | - | at most -35 dBc 5 samples |
| subharmonic_corners | doubler.subharmonic_dbc | - | -52.399 to -41.354 | -55.418 to -40.54 | at most -35 dBc 3 samples |
| subharmonic_stretch | doubler.subharmonic_dbc | -61.444 to -42.467 | - | - | at most -45 dBc (stretch) 5 samples |
| ref_spur | pump.ref_spur_dbc | -77.77 | -70.83 | -70.59 | at most -38 dBc |
| jitter | model.jitter_ps | 0.1584 | 0.2167 | 0.1328 | at most 1.5 ps rms |
| jitter_stretch | model.jitter_ps | 0.1584 | 0.2167 | 0.1328 | at most 1.0 ps rms (stretch) |
| jitter_bypass | model.jitter_bypass_ps | 0.1582 | 0.2165 | 0.1323 | at most 1.5 ps rms |
| bandwidth_min | model.bw_min_mhz | 1.908 | 2.16 | 1.615 | at least 1.5 MHz |
| bandwidth_max | model.bw_max_mhz | 2.468 | 2.474 | 2.318 | at most 2.5 MHz |
| phase_margin | model.pm_min_deg | 61.51 | 60.16 | 59.16 | at least 55 deg |
| lock_time | model.lock_us | 18.66 | 18.66 | 18.66 | at most 30 us |
| lock_time_bypass | model.lock_bypass_us | 16.914 | 16.914 | 16.914 | at most 30 us |
| settle_lock | loop.settle_locked | 1 | 1 | 1 | at least 1 |
| model_agreement | loop.settle_error_pct | 6.59 | 5.71 | 5.29 | at most 20 % of the step |
| logic_bench | logic.failures | 0 | - | - | at most 0 at tt |
| logic_cases | logic.cases | 18 | - | - | at least 8 at tt |
| logic_reset | logic.reset_unknowns | 0 | - | - | at most 0 at tt |
| flow_violations | flow.route_violations | - | - | - | at most 0 at tt |
| flow_setup | flow.setup_slack_ns | - | - | - | at least 0 ns at tt |
| flow_hold | flow.hold_slack_ns | - | - | - | at least 0 ns at tt |
| logic_power | flow.power_mw | - | - | - | at most 1.5 mW at tt |
| vco_device_voltage | vco.vmax_lv | 1.233 | 1.2 | 1.292 | at most 1.32 V |
| outbuf_leakage | outbuf.leak_dbc | -91.743 | -87.59 | -97.002 | at most -55 dBc |
| output_swing | output.swing_10g_mv | 377.44 | 316.12 | 393.02 | at least 300 mV |
| dutycmp_device_voltage | dutycmp.vmax_lv | 1.223 | 1.165 | 1.285 | at most 1.32 V |
| dutycmp_decision | dutycmp.decisions_ok | 1 | 1 | 1 | at least 1 |
| bias_device_voltage | devices.vmax_bias | 1.2 | 1.14 | 1.26 | at most 1.32 V |
| vcobuf_device_voltage | devices.vmax_vcobuf | 0.9906 | 0.9811 | 1.031 | at most 1.32 V |
| div2_device_voltage | devices.vmax_div2 | 1.09 | 1.028 | 1.143 | at most 1.32 V |
| cml2cmos_device_voltage | devices.vmax_cml2cmos | 1.242 | 1.172 | 1.303 | at most 1.32 V |
| doubler_device_voltage | devices.vmax_doubler | 1.218 | 1.159 | 1.277 | at most 1.32 V |
| bypass_device_voltage | devices.vmax_bypass | 1.202 | 1.142 | 1.262 | at most 1.32 V |
| outbuf_device_voltage | devices.vmax_outbuf | 1.203 | 1.142 | 1.264 | at most 1.32 V |
| pump_sign | pump.sign_ok | 1 | 1 | 1 | at least 1 |
| pump_release_step | pump.release_step_mv | 1.598 | 0.829 | 0.694 | at most 5 mV |
| pump_match | pump.match_worst_pct | 2.037 | 1.302 | 0.665 | at most 3 % |
| vco_range | vco.range_margin_steps | 0.28 | 0.29 | 0.21 | at least 0 band steps |
| hold_ratio_i | doubler_hold.hold_ratio_i | 0.9999 | 0.9983 | 0.9999 | 0.9 to 1.1 |
| hold_ratio_q | doubler_hold.hold_ratio_q | 1 | 0.9999 | 1 | 0.9 to 1.1 |
| vco_range_cold_slow | vco.range_margin_steps | - | 0.17 | - | at least 0 band steps at slow (temp -40) |
| vco_startup_cold_slow | vco.loop_gain_code31 | - | 3.21 | - | at least 3 at slow (temp -40) |
| vco_range_hot_fast | vco.range_margin_steps | - | - | 0.33 | at least 0 band steps at fast (temp 125, vdd 1.14) |
| hold_ratio_i_cold_slow | doubler_hold.hold_ratio_i | - | 1 | - | 0.9 to 1.1 at slow (temp -40) |
| hold_ratio_q_cold_slow | doubler_hold.hold_ratio_q | - | 1 | - | 0.9 to 1.1 at slow (temp -40) |
| hold_ratio_i_hot_fast | doubler_hold.hold_ratio_i | - | - | 0.9995 | 0.9 to 1.1 at fast (temp 125, vdd 1.14, vcc 1.425) |
| hold_ratio_q_hot_fast | doubler_hold.hold_ratio_q | - | - | 1 | 0.9 to 1.1 at fast (temp 125, vdd 1.14, vcc 1.425) |
| bandwidth_typical | model.bw_min_mhz | 1.908 | - | - | at least 1.5 MHz at tt |
| logic_calibration | logic.calibration_failures | 0 | - | - | at most 0 at tt |

The power rows bind at tt only. The row bandwidth_typical is the target of the planted filter
fault and reads the model bench at tt, so that the fault reruns that bench at tt alone. It read
the `loopgain` bench (the model bench's block runs and loop figures alone, `benches/model.py
--loop-only`) until run D, while the model bench also made the settling run; that bench is no
longer in the configuration, because it repeated the model bench's block runs. The project rows after `logic_power` hold design
review findings R5, R7, R8, F2, F3, H2, H6, M6 and J1. The device-voltage rows name the
oscillator, the comparator path, bias, vcobuf, div2, cml2cmos, doubler, bypass and outbuf, and
the rule of at most 1.32 V across any two terminals of an sg13_lv device holds for those cells
only: the E-TSPC div23 cells of the feedback divider bootstrap their dynamic nodes above vdd and
below ground and exceed it at fast (listed as div23_device_voltage). The rows hold_ratio_i and hold_ratio_q
(`benches/doubler_hold.sp`, operating points of the doubler with both paths held) give the held
XOR output at hold polarity 1 over that at polarity 0 for each path, at every corner and at the
two crossings slow_cold and fast_hot_low. The row subharmonic_corners runs the doubler bench at
three samples at each of slow and fast. The figures of the three subharmonic rows are the
schematic doubler's, with its estimated wire loads; the drawn doubler, extracted, fails them
(section 2.7). The rows vco_range_cold_slow,
vco_startup_cold_slow and vco_range_hot_fast run the vco bench at two corner crossings of
Specification §15, where the oscillator's margins are thinnest (slow models at -40 C, and fast
models at 125 C with vdd at 1.14 V); in runs of the vco bench alone (`signoff sim`, commit
69df273) they read 0.17 band steps and a loop gain of 3.21 at the first and 0.33 band steps at
the second. The pump's match is taken from its static UP and DN currents in 50 mV steps over the
vtune that the loop can reach at the corner with margin (0.15 to 0.65 V at tt, 0.20 to 0.60 V at
slow, 0.15 to 0.60 V at fast). The row output_swing drives outbuf from the doubler as in the
core, with the vcobuf driven by the tank's swing and the bypass attached, at mid codes, into
200 fF a side.

### 2.2 Lock

The loop bench (`benches/loop.py`) first finds the band and the lock voltage of its corner
from oscillator runs of the core's oscillator, buffers and their loads at the deck's own
6.25 ps step: a successive approximation on the band at vpreset, a check of both neighbours,
and a quadratic through three tuning voltages, refined once about its first answer. Three
groups of runs then go side by side at every corner.

| Run | What it is | Figures |
|---|---|---|
| whole deck | every analog block on transistors, from an operating point at full supply, every filter node at the lock voltage, the PFD held in reset until the first reference edge, which leads the feedback by 50 ps; 220 reference cycles at every corner | `locked`, `step_error_pct` |
| settling run | Verilog-A oscillator and XSPICE divider fitted at the corner around the transistor bias, PFD, pump and filter, 270 cycles from the same step | `settle_locked`, `settle_error_pct` |
| ten cycles | ten reference cycles of the whole transistor core in each mode, started from the preset with a lead, a lag and no phase error, the preset released 32 ns before the first counted edge with the reference running | `count`, `sign_ok`, `power_mw`, `power_bypass_mw` |

Lock is judged by the criterion of Architecture §6: no cycle slip, 20 oscillator cycles in every
feedback period, and a drift of the phase error below 2 ps over the last 100 reference cycles.
`locked` comes from the whole transistor deck at tt, slow and fast (`whole_deck` is 1), so
`lock_corners` is met by the whole transistor loop at every corner. The step comparison takes
each response about its own mean over the last cycles of its part of the run (100 of 220 at tt;
the first 80 cycles about the mean of their last 20 at slow and fast, as when the deck stopped
there), so that a static offset of pump and PFD is not counted as loop dynamics. The whole deck
and the lock search ahead of it run first at every corner, at full priority, and every other run
at a lower one.

The following table gives the loop bench of run K at each corner (schematic).

| Figure                                           | tt                     | slow                   | fast                   |
|--------------------------------------------------|------------------------|------------------------|------------------------|
| band, lock voltage, Kvco at it                   | 15, 0.5119 V, 143.7 MHz/V | 8, 0.3655 V, 191.1 MHz/V | 22, 0.3875 V, 124.4 MHz/V |
| oscillator over 20 ns before the step            | 5.00011 GHz            | 5.00094 GHz            | 4.99974 GHz            |
| whole deck: cycles after the step                | 220                    | 220                    | 220                    |
| whole deck: locked, drift, slips                 | 1, 0.370 ps, 0         | 1, 1.343 ps, 0         | 1, 0.944 ps, 0         |
| whole deck: static error over the last 100 cycles, settled within 2 ps | -21.15 ps, 0.192 us | -40.37 ps, 0.324 us | 2.55 ps, 0.240 us |
| step comparison: cycles, first error             | 220, 30.15 ps          | 80, 25.79 ps           | 80, 33.61 ps           |
| step comparison: mean of the window, deck / model | -21.15 / -23.60 ps    | -44.06 / -45.19 ps     | 3.69 / 2.95 ps         |
| step_error_pct                                   | 6.50 %                 | 5.27 %                 | 2.71 %                 |
| whole deck: time points, CPU, ms a point         | 146,549, 1,368 s, 9.34 ms | 145,185, 1,338 s, 9.21 ms | 175,095, 2,057 s, 11.75 ms |
| settling run: locked, drift, static error        | 1, 0.75 ps, 5.58 ps    | 1, 0.81 ps, -1.04 ps   | 1, 0.32 ps, 20.16 ps   |
| settling run: time points, ms a point            | 187,309, 1.60 ms       | 185,926, 1.77 ms       | 187,548, 1.48 ms       |
| model against the settling run                   | 6.59 %                 | 5.71 %                 | 5.29 %                 |
| ten cycles of both modes: count, sign            | 20, 1                  | 20, 1                  | 20, 1                  |
| power, doubled / bypass                          | 33.33 / 25.26 mW       | 27.43 / 20.68 mW       | 40.82 / 31.14 mW       |
| locked                                           | 1 (whole deck)         | 1 (whole deck)         | 1 (whole deck)         |

The step reaches the PFD smaller than 50 ps, because the reference's inverter delays the
reference edge (listed as settle_step). The lock transient is plotted in
`doc/img/lock_transient.png` from the whole deck at tt of run H (commit 37fe4fb, schematic,
`benches/plot_lock.py` on that run's waveforms; `make lock` makes its own run and draws the same
plot). `make lock-corners` runs the whole deck at slow and fast side by side outside CI.

### 2.3 Model

The model (`windoubler/model.py`) steps the loop from edge to edge. Between events it solves the
filter's state equations exactly for the pump's current and integrates the oscillator's phase
over the tuning curve; divider edges fall where the phase completes 20 cycles, plus the
divider's delay. Its parameters come from block runs that the model bench (`benches/model.py`)
makes at each corner through the sign-off header and netlist: the bank from oscillator runs at
the deck's step, the tuning curve as a cubic spline through 21 runs of the lock band 35 mV apart,
the drift from runs at -40 and 125 C, the pump's charge per phase error and the PFD's minimum
pulse from the phase subckt with the MMD itself on fb, the lock windows from the PFD's ramp
time-out, the pump's static UP and DN currents from 0.1 to 0.8 V (which scale that charge at the
pump's output voltage), the filter's values from the netlist, the tuning-node admittance from an
AC run of the vco, and the divider's delay. At a corner where the loop bench holds the same
cells and header, the model bench takes the loop bench's block runs from its folder instead of
making them again. The following table gives the model bench of run K at each corner (model,
from the schematic block runs of run K's loop bench).

| Figure                                         | tt            | slow          | fast          |
|------------------------------------------------|---------------|---------------|---------------|
| band, lock voltage, spline slope there         | 15, 0.512 V, 141.0 MHz/V | 8, 0.366 V, 193.4 MHz/V | 22, 0.388 V, 124.0 MHz/V |
| pump gain UP / DN near lock, MMD edge          | 746.0 / 721.0 uA | 626.5 / 607.2 uA | 883.1 / 845.5 uA |
| PFD static error, MMD edge / kit inverter      | -22.70 / -3.55 ps | -39.40 / -13.03 ps | +2.59 / +15.50 ps |
| lock windows, reference / feedback lead        | 127.5 / 99.2 ps | 216.6 / 177.0 ps | 99.8 / 78.6 ps |
| vtune over calibration at -40 C, a swing to 125 C and back | 0.240 to 0.604 V | 0.213 to 0.561 V | 0.381 to 0.554 V |
| bandwidth, least / greatest                    | 1.908 / 2.468 MHz | 2.160 / 2.474 MHz | 1.615 / 2.318 MHz |
| phase margin, least                            | 61.51 deg     | 60.16 deg     | 59.16 deg     |
| lock time, doubled / bypass                    | 18.66 / 16.91 us | 18.66 / 16.91 us | 18.66 / 16.91 us |
| jitter estimate, doubled / bypass              | 0.158 / 0.158 ps | 0.217 / 0.217 ps | 0.133 / 0.132 ps |

The spline follows the ripple of the staggered varactor slices (period about 0.21 V), so the
bandwidth follows it too. Over the three corners the greatest bandwidth is about 1.53 times the
least, and no passive filter brings that below 1.47. The filter was centred (R1 2.54 kohm) to
leave 2.3% and 3.0% to the two rows in run H. In run K, after the PFD's sample latch, the pump's
gain near lock is 2.7 to 3.5% higher than in run H, and the bandwidth leaves 7.7% to its least
row and 1.0% to its greatest, less than the 10% aimed at (listed as loop_bandwidth_margin,
doc/failures/lpf-bandwidth-ripple-margin.md). The lock time comes from the logic running in
Icarus under cocotb around the model, at 244, 250 and 256 MHz, and is judged by the model's phase
error (within 10 ps of its settled value for 100 reference cycles) and by the sequence having
finished its calibrations, whichever is later. The sequence, not the loop, sets it, so it is the
same at every corner. The jitter estimate applies the model's loop to the pump's and the
filter's .noise, the crystal reference's profile, the oscillator's impulse sensitivity from 20
charge kicks with the tank's device noise, the divider's edge jitter from .noise at each edge's
instant over its slew, and the additive noise of the output stages. The pump's slow noise is
counted at the square of its on-fraction and its wideband floor at the on-fraction. The phase
noise by source is plotted in `doc/img/phase_noise.png` (a run of the noise budget alone at tt
with the model's loop of run C).

#### 2.3.1 Static error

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
deck's includes the same tail of the step, so the model was expected 2.7 ps from the deck at tt.
With the redrawn pump, the oscillator's raised taps, the centred filter and the PFD's sample
latch, the whole deck of run K at tt settles at -21.15 ps and the model at -23.60 ps over the
same cycles (section 2.2), 2.45 ps apart.

### 2.4 Logic

The logic (`rtl/`, described in `doc/logic.rst`) holds the start-up sequencer, the band search
with its neighbour check, the two offset calibrations and the quadrature trim, lock detection by
phase, the reference watchdog and the registers. The PFD latches each lock sample and changes
it only when its cycle is decided (clean when UP and DN are both high, dirty at the ramp's
time-out). The lock detector captures the samples on the falling edge of the reference and reads
every reference cycle through synchronisers on both edges of the halved reference clock.
Yosys synthesises the logic to 1,300 generic cells, 205 of them flip-flops. The Icarus reset
test reads no unknown output bit after reset, with or without the reference running. The logic
bench (`benches/logic.py`) runs 18 cases around the model, listed in
`doc/logic.rst`, with 0 failures in run K. Among them, `loop_open_above` opens the loop with
the oscillator 1.3 MHz above its target, and `locked` must not rise; before the latch it rose
9.98 us after the preset's release. The cosim drives the latched samples with the pfd block bench's (commit 82bc973, schematic)
extremes at tt, slow and fast (a clean cycle's sample moves 133 ps or 110 ps after the later
edge, a dirty one no earlier than 650 ps or 604 ps after its own edge) and delays the logic's
reference by a clock-to-Q of 0.1 to 0.5 ns. The locked flag rises 1.04 us after the detector can first count a clean
sample, against a bound of 1.11 us, and the band sweep finds every picked band's lock voltage at
least 77 mV inside the varactor range from -40 to 125 C (model).

### 2.5 Blocks

The following table gives the main figures of each block bench at tt (schematic, `make
block-NAME` or the block bench run by hand at each corner).

| Cell     | MOSFETs | Supply current at tt          | Figures at tt                                                   |
|----------|---------|-------------------------------|-----------------------------------------------------------------|
| pfd      | 54      | 0.14 mA vdd                   | minimum UP and DN pulse 177 and 195 ps (259 and 281 ps at slow) with a kit inverter on fb, 190 and 185 ps on the MMD's edge, before the sample latch, which shortened them by at most 4.3 ps; latched lock samples, windows from the ramp's time-out 127.8 ps (reference lead) and 99.6 ps (feedback lead), 217.1 and 177.8 ps at slow, 99.9 and 78.9 ps at fast (pfd block bench at commit 82bc973, schematic, doc/failures/pfd-lock-sample-latch.md) |
| cp       | 24      | 1.12 mA vdd                   | 593 and 594 uA at 0.45 V; UP and DN within 1.2% from 0.3 to 0.9 V, and within 2.1% from 0.15 to 0.65 V in the pump bench; vtune step 0.20 mV at preset release |
| lpf      | 0       | none                          | R1 2.54 kohm, C1 142.3 pF, C2 1.33 pF, R3 895 ohm, C3 0.65 pF   |
| bias     | 19      | 0.22 mA vdd, 0.01 mA vcc      | vbt 0.514 V, 99.9 uA into the pump, vpreset 0.450 V; settles in 33 ns after a 3 ns ramp |
| vco      | 16      | 3.0 mA vcc, 0.30 mA vdd       | 4.484 to 5.666 GHz over the bank; Kvco 157 MHz/V at 0.45 V; varactor gates lag vtune by at most 1.3 deg at 2 MHz |
| vcobuf   | 3       | 1.0 mA vcc each               | 331 mV per side into 40 fF; tail at least 0.21 V at slow, -40 C and 1.425 V |
| div2     | 6       | 0.95 mA vcc each              | divides at 5 and 6 GHz, 360 mV peak differential                |
| cml2cmos | 10      | 0.10 to 0.13 mA vdd           | duty 49.1 to 50.7% from 1.075 to 1.5 GHz                        |
| div23    | 18      | 0.27 to 0.30 mA vdd, the pair | MMD divides by 16 to 28 at 5 GHz and by 28 at 6 GHz at every corner |
| fcount   | 40      | 0.27 mA vdd counting          | five bits, exact modulo 32 at 1.25 and 1.5 GHz at every corner  |
| doubler  | 38      | 7.3 mA vcc, 0.02 mA vdd       | 0.341 V peak differential at 10 GHz into the outbuf input from the vcobuf with the bypass attached (0.225 V at slow); subharmonic -57.4 dBc at mid codes without mismatch; trim 17.2 deg in 0.56 deg steps, XOR zero at code 11.7 (on the drawn doubler the zero lies outside the trim range, section 2.7); 8-bit offset DACs of at most 0.126, 0.132 and 0.138 deg a step at tt, slow and fast, +-40.1 and +-29.8 mV (I, Q; +-27.5 mV on Q at fast); each hold's two bases from matched dividers that swap between the polarities, held XOR output at polarity 1 over polarity 0 0.9983 to 1.0000 at every corner and crossing; hold switches at most 1.286 V (runs hold-2 and hold-sym, schematic, doc/doubler_plan.rst, doc/failures/doubler-hold-asymmetry.md) |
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
0.6 V), behind half of the tank's 251 ohm at 5 GHz on each side. vbt comes from the
diode-connected stand-in of the block benches. The widths of the offset and trim codes are read
from the doubler's port list and the pass-difference limits from `rtl/calibration_search.sv`.

Each sample's deck loads the kit's mismatch sections (`mos_tt_mismatch`, `hbt_typ_mismatch` and
so on) with `.option seed` set from SIGNOFF_SEED, so every instance draws its own deviation when
the deck is read. The sample runs the deck in two ngspice sessions side by side, and alterparam
followed by reset reads it again with the same seed, so every run of a sample sees the same
mismatch. An ngspice failure message stops the bench at once with that message
(`windoubler/session.py`).

The codes are not picked by a transistor run for each comparator decision. The silicon's
comparator averages a doubler that has run at its codes for 128 ns, and the doubler's couplings,
DAC networks and bias settle over 10 to 30 ns. Decisions each read on transistors from 16 ns
took 27 to 30 CPU-minutes a sample (runs gap-6, `doc/failures/doubler-held-calibration-gap.md`),
and with 42 decisions a sample read later still they would take longer. Instead the bench measures each path's held XOR mean against its code on
transistors and lets the logic's searches decide on lines through those readings:

- Every reading is its own transistor run from the operating point at its codes, with the nodes
  ahead of the input couplings held at their running levels, and takes the XOR mean over four
  input periods 48 ns (Q path), 34 ns (I path) or 30 ns (trim) after it.
- Each path, held as the logic holds it, is read at the middle code and at the code where that
  reading and a slope guess put the end of the polarity-1 pass, and once at polarity 0 where the
  polarity-0 pass should end; the polarity-0 line takes the polarity-1 slope reversed, because
  the held path's polarity turns the XOR's output over. The trim is read at codes 12 and 18 and
  at the zero that those two predict.
- The comparator's turning input at both swap states comes from its own transistor runs in the
  same sample, bisected to 0.02 mV, with dc_dec read after the clock falls.
- The logic's searches (`windoubler/calibration.py`, which follows `rtl/calibration_search.sv`,
  in the order of `rtl/sequencer.sv`: the Q offset with I held, the I offset with Q held, each at
  polarity 1 and then 0, and the trim twice with the comparator's inputs swapped for the second
  pass) then run against those lines and that comparator, one decision at a time.
- The picked codes run on transistors from the same held start, and the subharmonic is read at
  the outbuf output by an FFT over the eight input periods before 60 ns, the end of the settling
  check. The figure over eight periods from 30 ns is printed beside it (`subharmonic_early_dbc`).

The second Q reading at polarity 1 is carried on to 60 ns once a sample, and `settle_check_deg` gives its crossing shift
between its read time and 60 ns, which is to be below 0.03 deg. Beside each FFT the bench
prints each path's residual, its duty error at the picked code in degrees of crossing shift
(90 times the difference of the held XOR duties at polarity 1 and 0, from the lines), and the
subharmonic that they predict: a crossing shift of e radians gives a 5 GHz tone of
20 log10(e) dBc, and the two paths add as a root sum of squares. How this plan came about, and
the runs that set its read times, is in `doc/failures/doubler-bench-early-decisions.md`.

The following table gives the doubler bench of run K at its 5 samples at tt and 3 at each of
slow and fast (schematic doubler with its matched hold dividers). No calibration reported an
error (offset_error and trim_error 0 at every sample), and every sample picked the same codes as
in run J (commit 0d70a62), whose row figures were read from 30 ns.

| Corner | Sample | subharmonic_dbc | From 30 ns | predicted_dbc | Residual I, Q (deg) | offset_i | offset_q | trim | settle_check_deg | Points | Runs | CPU s |
|--------|--------|-----------------|------------|---------------|---------------------|----------|----------|------|------------------|--------|------|-------|
| tt   | 1 | -61.444 | -63.755 | -74.049 | -0.0011, 0.0113  | 129 | 130 | 10 | 0.0129 | 218,481 | 37 | 491.4 |
| tt   | 2 | -43.112 | -43.012 | -40.430 | 0.5246, -0.1488  | 100 | 107 | 8  | 0.0047 | 218,481 | 37 | 483.2 |
| tt   | 3 | -48.974 | -48.315 | -46.066 | 0.2511, 0.1348   | 117 | 129 | 15 | 0.0127 | 218,481 | 37 | 495.8 |
| tt   | 4 | -48.657 | -47.665 | -45.282 | -0.2072, -0.2331 | 150 | 141 | 12 | 0.0066 | 218,481 | 37 | 490.0 |
| tt   | 5 | -42.467 | -42.500 | -42.350 | 0.4127, -0.1439  | 139 | 128 | 11 | 0.0045 | 218,481 | 37 | 495.8 |
| slow | 1 | -52.399 | -48.749 | -60.377 | -0.0501, 0.0222  | 130 | 129 | 17 | 0.0080 | 224,871 | 42 | 508.0 |
| slow | 2 | -44.883 | -43.937 | -41.784 | 0.4506, 0.1211   | 97  | 93  | 12 | 0.0004 | 227,427 | 44 | 474.6 |
| slow | 3 | -41.354 | -41.393 | -43.528 | 0.2440, 0.2935   | 116 | 133 | 27 | 0.0112 | 223,593 | 41 | 449.6 |
| fast | 1 | -55.418 | -56.136 | -59.292 | -0.0466, -0.0412 | 129 | 131 | 11 | 0.0098 | 218,484 | 37 | 554.6 |
| fast | 2 | -40.540 | -40.317 | -39.821 | 0.5734, -0.1153  | 101 | 116 | 9  | 0.0142 | 218,484 | 37 | 538.9 |
| fast | 3 | -48.213 | -47.225 | -45.872 | 0.2178, 0.1937   | 118 | 125 | 15 | 0.0290 | 218,484 | 37 | 530.0 |

Every sample of the schematic doubler meets the -35 dBc rows (subharmonic at tt,
subharmonic_corners at slow and fast), the worst at -40.540 dBc (fast, sample 2). The drawn
doubler, extracted, fails them (section 2.7). The -45 dBc stretch row is met by samples 1, 3 and 4
at tt and missed by samples 2 and 5 (-43.11 and -42.47 dBc); at slow only sample 1 and at fast
samples 1 and 3 are below -45 dBc. Every settling check is within 0.03 deg, fast sample 3 by
0.001 deg. A sample took 450 to 555 CPU-s, within 10 CPU-minutes but over the 4 CPU-minutes of
the drawn doubler's plan (listed as doubler_bench_cpu).

The samples that set the rows (tt 5, slow 3, fast 2) change by at most 0.23 dB between the
windows from 30 ns and from 52 ns, and by at most 0.05 dB over the last 6 ns, so their figures
are settled. Samples far below the rows still move at 60 ns, slow sample 1 by 0.18 dB in the
last 2 ns (`doc/failures/doubler-bench-fft-settling.md`).

The subharmonic is within 3 dB of the residuals' prediction at six samples. At sample 1 of
each corner the residuals are below 0.06 deg and the output reads 12.6 dB (tt), 8.0 dB (slow)
and 3.9 dB (fast) above the prediction: the XOR and the outbuf leave 5 GHz of their own that no
held reading sees (without mismatch the doubler's block bench reads -59.8 dBc at mid codes at
tt, run hold-sym, commit c140007, schematic, where the crossings predict -63.8 dBc). At tt
sample 4 and slow sample 2 the output reads 3.4 and 3.1 dB below the prediction, after falling
1.0 and 0.9 dB from the 30 ns window, while the residuals come from readings at 34 and 48 ns;
why the running doubler keeps improving after the held readings is not found. Sample 2 ends 0.45
to 0.57 deg from its held null on the I path at every corner, because the searches null the
held XOR output's mean and that mean and the held duty do not meet at the same code there; its
cause is not found (listed as doubler_calibration_residual). At slow sample 3 picked trim code
27, outside codes 8 to 23 (listed under doubler_trim_range).
`doc/failures/doubler-bench-subharmonic-prediction.md` gives these comparisons.

Earlier benches on the same seeds read otherwise. In run H every decision was a transistor run
read 1.2 to 2.0 ns after an operating point, before the doubler had settled, and the tt samples
read -69.05 to -34.07 dBc (schematic), sample 5 missing the row. On the first-cut doubler
(schematic, commit f563d59,
`signoff sim` outside CI) samples at slow read -24.86 to -9.08 dBc and at fast -35.53 to
-18.47 dBc.

### 2.7 Doubler layout

The doubler is drawn in Magic by `layout/doubler.tcl`, which places five sections drawn by their
own scripts and joins them on Metal3 and Metal4 through channels between them. From the bottom
up they are the trim bank, the input followers with the bias and the RC-CR network, the I and Q
limiters with their offset DACs side by side, and the XOR. The p and n halves of every section
are mirror images about the cell's axis, and the Q limiter is the I limiter's mirror image. The
kit's npn13G2 cells are read from its GDS, the other devices come from Magic's kit generators,
and the 1.44 um trim units are drawn by the trim script. The layout is shown below.

![Doubler layout](doc/img/doubler_layout.png)

The following table gives the drawn cell's figures from run N (`signoff run
signoff/doubler.toml` at commit 871520c, extracted layout, corners tt, slow and fast).

| Figure                                   | Value                                            |
|------------------------------------------|--------------------------------------------------|
| Area                                     | 49,440 um2                                       |
| Wiring capacitance                       | 1,922 fF (capacitance only, no wire resistance)  |
| DRC, kit deck                            | no violation (antenna and density rules not run) |
| LVS against the schematic                | 180 devices and 35 ports match                   |
| 10 GHz swing into the outbuf, mid codes  | 276.06 / 155.12 / 348.10 mV at tt / slow / fast (row 250 mV, missed at slow) |
| IP output with the extracted doubler     | 346.0 / 253.5 / 371.2 mV at tt / slow / fast, vcobuf driven at every corner by a source of 0.207 V a side behind 125 ohm (`benches/drive.inc`), the tank's swing at tt, band 16 and vtune 0.6 V (193 to 213 mV a side in the doubler bench's oscillator runs at tt, schematic, clean-clone CI of commit 66d5b0d) (row 300 mV, missed at slow; `signoff sim`, run N's layout); with the oscillator itself at the band that gives 5 GHz at slow the output is lower |
| Planted layout fault                     | trim column strips one unit short, caught by LVS |

The schematic with its estimated wire loads gave 340.81 mV and 224.88 mV at tt and slow in the
same bench (`signoff sim` at commit 6daed81, schematic). The extraction puts 34 to 40 fF on each phase node of the quadrature network against
the 5 fF estimated, 59 fF on each split node and 16 fF on each XOR gate, so the network's
outputs are smaller and at slow the I limiter does not limit
(`doc/failures/doubler-layout-wire-loads.md`, which also gives run M's first drawing). With the
extracted doubler the IP's output reads 253.5 mV at slow against the 300 mV row (`signoff sim
signoff/doubler.toml output` with run N's layout, listed as `doubler:spec:output_swing`), so `signoff/pll.toml` keeps the schematic doubler until the network and the limiters are
sized for the drawn loads. The schematic netlist keeps its estimated wire loads for those
benches, and the layout is compared with it without them (`build/lvs/doubler.spice`, made by
`make layout`).

The drawn doubler, extracted, fails the 5 GHz subharmonic row of Specification §7 (at most
-35 dBc after trim). Driven as in the core, by the oscillator on its coil at the band that gives
5 GHz, its subharmonic at slow is above -35 dBc at any code, both at mid codes and at the codes
that the logic's searches pick. At tt, slow and fast its XOR output's mean keeps one sign over
the whole trim range, so its quadrature zero lies outside the trim range at every corner, and
its calibration ends with trim_error. The same wiring loads that cost the swing cause it: they
shrink the network's outputs, so at slow the I limiter does not limit, and they move the
quadrature beyond the trim's reach. These statements come from runs by hand on copies of the
decks with run N's extracted layout, at tt without mismatch and at slow and fast with one
fixed-seed mismatch sample; they are not committed (`doc/failures/doubler-layout-wire-loads.md`,
section 5). No bench in CI runs this case, because the loop's benches and the doubler bench
simulate the schematic doubler (listed under `layout_doubler` and `bench_doubler`).

## 3. Simulation time

The CPU time of a transistor deck is set by its number of PSP MOSFETs, about 0.055 ms each a
time point with one run alone. The core holds 293 (the loop bench's `mosfets` in run K). With
more simulator processes than cores every run took two to eight times its CPU time alone, so
every ngspice process of a command bench holds one of as many slots as the machine has cores
while it simulates (`windoubler/slots.py`, doc/failures/ci-simulator-slots.md). An interactive
session of the doubler bench holds a slot only while ngspice works on its commands
(doc/failures/doubler-session-idle-slots.md). The slots are lock files in one folder outside the
project, shared by every bench and every copy of the project on the machine.

A waiting run takes a freed slot in order of class, then of the slots that its bench already
holds, then of arrival. The classes are given in the following table.

| Class | Runs                                                                             | Niceness |
|-------|----------------------------------------------------------------------------------|----------|
| 0     | loop bench: lock search and whole deck at every corner                           | 0        |
| 1     | loop bench: fit at lock and block runs at every corner                           | 5        |
| 2     | everything else                                                                  | 10       |

The model bench takes the loop bench's block runs from the loop bench's folder at the same
corner, where both hold the same cells and header, so no block run is made twice. In a copy with
a planted fault the cells differ, and the model bench makes its own runs.

The following table gives the wall time of every bench run of run K (commit e790f6b), as
`.ci/run` prints it from the run folders.

| Bench    | Longest run                                   | Wall time in run K, tt / slow / fast   |
|----------|-----------------------------------------------|----------------------------------------|
| loop     | whole deck at fast, 175,095 points, 11.75 ms  | 2,395 / 2,352 / 2,581 s                |
| model    | lock time and noise; block runs from the loop bench | 215 / 213 / 333 s                |
| vco      | oscillator over every band                    | 557 / 596 / 564 s; crossings 156 and 170 s |
| doubler  | a mismatch sample, 218,481 to 227,427 points  | 541 to 1,030 s a sample at tt, 505 to 563 s at slow, 592 to 784 s at fast |
| pump     | lock run with real edges                      | 180 / 153 / 444 s                      |
| devices  | whole core in both modes                      | 65 / 77 / 73 s                         |
| output, outbuf, dutycmp, doubler_hold | short decks      | 33 s each or less                      |
| logic    | no corner                                     | 206 s                                  |

The sign-off run began 36 s into run K's 2,989 s. Its benches took 2,582 s, ending with the loop
bench at fast, and its three planted faults took 370 s more. The whole decks ran at 9.2 to
11.8 ms a point, against 27.6 to 35.4 ms in run H (commit 37fe4fb), whose whole run took 5,353 s
with the whole deck at slow and fast stopped 80 cycles after the step.

## 4. Tools

The project needs the kit's tools on the PATH (ngspice, xschem, OpenVAF, Icarus Verilog,
Yosys, Magic and KLayout), Python 3 with the packages of `requirements.txt` (cocotb among them), and `signoff`, the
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
| `make layout`       | the drawn doubler's GDS from its Magic script, and its LVS netlist           |
| `make layout-plot`  | the layout PNG in `doc/img/` from the built GDS                              |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints the wall time of each bench run. `make block-NAME` runs
the block bench `benches/blocks/NAME.sp` at tt while a block is designed; netlist the cells it
needs first with `make build/xschem/CELL.spice`.

## 6. Files

The repository is laid out as follows.

| Folder        | Contents                                                          |
|---------------|-------------------------------------------------------------------|
| `xschem/`     | leaf cells                                                        |
| `layout/`     | the doubler's Magic script, its sections and the GDS marker fix   |
| `spice/`      | coil model, feedback divider, analog core, behavioural divider    |
| `va/`         | Verilog-A oscillator for the settling run                         |
| `rtl/`        | control logic in SystemVerilog                                    |
| `benches/`    | sign-off benches, their scripts, block benches, logic testbenches |
| `windoubler/` | measurements, deck pieces, ngspice runs, the model, its noise budget and cocotb harness (product code) |
| `tests/`      | pytest suite, planted faults, model parameter sets (`tests/cases/`) |
| `signoff/`    | sign-off configurations (loop and drawn doubler), locked limits, pending list |
| `doc/`        | design review record, logic datasheet, design failures, plots     |
