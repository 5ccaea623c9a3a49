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
flow, the corner crossings of the blocks other than the oscillator and the datasheet are still
to come (see `signoff/pending`).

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

The sign-off figures are from a clean-clone `.ci/run` of 22 December 2026 (run H, commit
37fe4fb, empty HOME, 8 cores, two doubler runs of another study at lower priority beside it for
its first 25 minutes), which ended in 5,353 s with every row
met or listed. The only row missed is subharmonic, at one of its five samples (-34.07 dBc against
-35 dBc), and the rows of the logic's flow have no bench yet. The block figures are from the
block benches.

### 2.1 Sign-off rows

The following table gives every row of this configuration at each corner from run H
(schematic; model rows from the model). A range gives the least and greatest of the five
mismatch samples, and a dash a corner that the row does not name. Rows of the logic's flow have
no bench yet, and they and every missed row stand in `signoff/pending`.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| lock_typical | loop.locked | 1 | - | - | at least 1 at tt |
| lock_corners | loop.locked | 1 | 1 | 1 | at least 1 |
| model_vs_transistors | loop.step_error_pct | 6.53 | 5.61 | 3.04 | at most 20 % of the step |
| count | loop.count | 20 | 20 | 20 | exactly 20 |
| correction_sign | loop.sign_ok | 1 | 1 | 1 | at least 1 |
| power | loop.power_mw | 33.29 | - | - | at most 34.5 mW at tt |
| power_bypass | loop.power_bypass_mw | 25.22 | - | - | at most 34.5 mW at tt |
| osc_low | vco.f_low_ghz | 4.484 | 4.283 | 4.711 | at most 4.88 GHz |
| osc_high | vco.f_high_ghz | 5.666 | 5.439 | 5.919 | at least 5.12 GHz |
| band_overlap | vco.overlap_min_pct | 73.4 | 73.1 | 74.2 | at least 30 % of a band |
| subharmonic | doubler.subharmonic_dbc | -69.05 to -34.07 | - | - | at most -35 dBc, 5 samples |
| subharmonic_stretch | doubler.subharmonic_dbc | -69.05 to -34.07 | - | - | at most -45 dBc (stretch), 5 samples |
| ref_spur | pump.ref_spur_dbc | -77.39 | -71.89 | -70.12 | at most -38 dBc |
| jitter | model.jitter_ps | 0.1567 | 0.2163 | 0.1353 | at most 1.5 ps rms |
| jitter_stretch | model.jitter_ps | 0.1567 | 0.2163 | 0.1353 | at most 1 ps rms (stretch) |
| jitter_bypass | model.jitter_bypass_ps | 0.1565 | 0.2161 | 0.1348 | at most 1.5 ps rms |
| bandwidth_min | model.bw_min_mhz | 1.861 | 2.116 | 1.534 | at least 1.5 MHz |
| bandwidth_max | model.bw_max_mhz | 2.409 | 2.425 | 2.251 | at most 2.5 MHz |
| phase_margin | model.pm_min_deg | 61.68 | 60.39 | 58.84 | at least 55 deg |
| lock_time | model.lock_us | 18.66 | 18.66 | 18.66 | at most 30 us |
| lock_time_bypass | model.lock_bypass_us | 16.91 | 16.91 | 16.91 | at most 30 us |
| settle_lock | loop.settle_locked | 1 | 1 | 1 | at least 1 |
| model_agreement | loop.settle_error_pct | 6.12 | 5.41 | 13.52 | at most 20 % of the step |
| logic_bench | logic.failures | 0 | - | - | at most 0 at tt |
| logic_cases | logic.cases | 17 | - | - | at least 8 at tt |
| logic_reset | logic.reset_unknowns | 0 | - | - | at most 0 at tt |
| flow_violations | flow.route_violations | - | - | - | at most 0 at tt |
| flow_setup | flow.setup_slack_ns | - | - | - | at least 0 ns at tt |
| flow_hold | flow.hold_slack_ns | - | - | - | at least 0 ns at tt |
| logic_power | flow.power_mw | - | - | - | at most 1.5 mW at tt |
| vco_device_voltage | vco.vmax_lv | 1.233 | 1.2 | 1.292 | at most 1.32 V |
| outbuf_leakage | outbuf.leak_dbc | -91.74 | -87.59 | -97 | at most -55 dBc |
| output_swing | output.swing_10g_mv | 377.4 | 315.9 | 393 | at least 300 mV |
| dutycmp_device_voltage | dutycmp.vmax_lv | 1.223 | 1.165 | 1.285 | at most 1.32 V |
| dutycmp_decision | dutycmp.decisions_ok | 1 | 1 | 1 | at least 1 |
| bias_device_voltage | devices.vmax_bias | 1.2 | 1.14 | 1.26 | at most 1.32 V |
| vcobuf_device_voltage | devices.vmax_vcobuf | 0.9906 | 0.9811 | 1.031 | at most 1.32 V |
| div2_device_voltage | devices.vmax_div2 | 1.09 | 1.028 | 1.143 | at most 1.32 V |
| cml2cmos_device_voltage | devices.vmax_cml2cmos | 1.242 | 1.172 | 1.304 | at most 1.32 V |
| doubler_device_voltage | devices.vmax_doubler | 1.218 | 1.159 | 1.277 | at most 1.32 V |
| bypass_device_voltage | devices.vmax_bypass | 1.202 | 1.142 | 1.262 | at most 1.32 V |
| outbuf_device_voltage | devices.vmax_outbuf | 1.203 | 1.142 | 1.264 | at most 1.32 V |
| pump_sign | pump.sign_ok | 1 | 1 | 1 | at least 1 |
| pump_release_step | pump.release_step_mv | 1.26 | 1.043 | 0.719 | at most 5 mV |
| pump_match | pump.match_worst_pct | 2.037 | 1.302 | 0.665 | at most 3 % |
| vco_range | vco.range_margin_steps | 0.28 | 0.29 | 0.21 | at least 0 band steps |
| vco_range_cold_slow | vco.range_margin_steps | - | 0.17 | - | at least 0 band steps at slow (temp -40) |
| vco_startup_cold_slow | vco.loop_gain_code31 | - | 3.21 | - | at least 3 at slow (temp -40) |
| vco_range_hot_fast | vco.range_margin_steps | - | - | 0.33 | at least 0 band steps at fast (temp 125, vdd 1.14) |
| bandwidth_typical | model.bw_min_mhz | 1.861 | - | - | at least 1.5 MHz at tt |
| logic_calibration | logic.calibration_failures | 0 | - | - | at most 0 at tt |

The power rows bind at tt only. The row bandwidth_typical is the target of the planted filter
fault and reads the model bench at tt, so that the fault reruns that bench at tt alone. It read
the `loopgain` bench (the model bench's block runs and loop figures alone, `benches/model.py
--loop-only`) until run D, while the model bench also made the settling run; that bench is no
longer in the configuration, because it repeated the model bench's block runs. The project rows after `logic_power` hold design
review findings R5, R7, R8, F2, F3, H2, H6 and M6. The rows vco_range_cold_slow,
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
| whole deck | every analog block on transistors, from an operating point at full supply, every filter node at the lock voltage, the PFD held in reset until the first reference edge, which leads the feedback by 50 ps; 220 reference cycles at tt, the first 80 after the step at slow and fast | `locked` at tt, `step_error_pct` |
| settling run | Verilog-A oscillator and XSPICE divider fitted at the corner around the transistor bias, PFD, pump and filter, 270 cycles from the same step | `settle_locked`, `settle_error_pct` |
| ten cycles | ten reference cycles of the whole transistor core in each mode, started from the preset with a lead, a lag and no phase error, the preset released 32 ns before the first counted edge with the reference running | `count`, `sign_ok`, `power_mw`, `power_bypass_mw` |

Lock is judged by the criterion of Architecture §6: no cycle slip, 20 oscillator cycles in every
feedback period, and a drift of the phase error below 2 ps over the last 100 reference cycles.
The whole deck takes over 30 minutes a corner, so at slow and fast `locked` comes from the
settling run and the ten cycles, as Specification §12 allows: it is 1 only when the settling run
locks, every feedback period holds 20 oscillator cycles and the correction has the right sign
in both modes. The bench prints which run made its figures (`whole_deck` is 1 for the whole
transistor deck). The step comparison takes each response about its own mean over the last
cycles of its run (100 of 220 at tt, 20 of 80 at slow and fast), so that a static offset of
pump and PFD is not counted as loop dynamics. The whole deck and its lock search run at full
priority, and every other run at a lower one.

The following table gives the loop bench of run H at each corner (schematic).

| Figure                                           | tt                     | slow                   | fast                   |
|--------------------------------------------------|------------------------|------------------------|------------------------|
| band, lock voltage, Kvco at it                   | 15, 0.512 V, 143.5 MHz/V | 8, 0.366 V, 191.1 MHz/V | 22, 0.388 V, 125.4 MHz/V |
| oscillator over 20 ns before the step            | 5.00008 GHz            | 5.00093 GHz            | 4.99980 GHz            |
| whole deck: cycles after the step                | 220                    | 80                     | 80                     |
| whole deck: locked, drift, slips                 | 1, 0.186 ps, 0         | -                      | -                      |
| whole deck: first error, mean of the last cycles | 29.74, -19.68 ps       | 25.34, -40.91 ps       | 33.45, 5.65 ps         |
| model's settled error                            | -21.84 ps              | -41.95 ps              | 4.86 ps                |
| step_error_pct                                   | 6.53 %                 | 5.61 %                 | 3.04 %                 |
| whole deck: time points, ms a point              | 147,396, 27.7 ms       | 53,905, 27.6 ms        | 65,065, 35.4 ms        |
| settling run: locked, drift, static error        | 1, 0.50 ps, 8.01 ps    | 1, 0.56 ps, 2.45 ps    | 1, 0.55 ps, 22.44 ps   |
| settling run: time points, ms a point            | 187,792, 3.37 ms       | 185,765, 3.41 ms       | 186,773, 3.09 ms       |
| model against the settling run                   | 6.12 %                 | 5.41 %                 | 13.52 %                |
| ten cycles of both modes: count, sign            | 20, 1                  | 20, 1                  | 20, 1                  |
| power, doubled / bypass                          | 33.29 / 25.22 mW       | 27.40 / 20.64 mW       | 40.77 / 31.09 mW       |
| locked                                           | 1 (whole deck)         | 1 (settling run and ten cycles) | 1 (settling run and ten cycles) |

At tt the whole deck settles at -19.68 ps and the model at -21.84 ps, within 5 ps. In run G,
before the model started at the deck's tuning offset, the step comparison read 16.11, 4.39 and
20.07 % (doc/failures/step-comparison-tuning-offset.md).

The step reaches the PFD smaller than 50 ps, because the reference's inverter delays the
reference edge (listed as settle_step). The lock transient is plotted in
`doc/img/lock_transient.png` from the whole deck at tt of run H (`benches/plot_lock.py` on
that run's waveforms; `make lock` makes its own run and draws the same plot).

The whole transistor deck to lock at slow and fast (`make lock-corners`, commit fabdb47,
schematic) ran for 88 minutes, beside at most four shorter runs at lower priority. The
following table gives its figures. At fast the bench printed `locked = 0`, because it counted
19 oscillator cycles in a feedback interval that ended before the PFD's release; the figures
below for fast are the same waveforms read again after that count was mended
(doc/failures/loop-whole-deck-startup-count.md).

| Figure | slow | fast |
|---|---|---|
| locked, 220 cycles after the step | 1 | 1 |
| static error, deck / model | -37.42 / -37.75 ps | 3.86 / 3.64 ps |
| drift over the last 100 cycles | 1.28 ps | 0.77 ps |
| settled within 2 ps | 0.320 us | 0.304 us |
| step_error_pct | 8.02 % | 5.69 % |
| time points, CPU a point | 145,185, 20.6 ms | 175,629, 26.7 ms |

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
making them again. The following table gives the model bench of run H at each corner (model,
from the schematic block runs of run H's loop bench).

| Figure                                         | tt            | slow          | fast          |
|------------------------------------------------|---------------|---------------|---------------|
| band, lock voltage, spline slope there         | 15, 0.512 V, 140.6 MHz/V | 8, 0.366 V, 193.4 MHz/V | 22, 0.388 V, 123.6 MHz/V |
| pump gain UP / DN near lock, MMD edge          | 720.5 / 706.6 uA | 610.3 / 595.2 uA | 855.7 / 814.9 uA |
| PFD static error, MMD edge / kit inverter      | -20.87 / -1.33 ps | -36.57 / -9.53 ps | +3.80 / +16.81 ps |
| lock windows, reference / feedback lead        | 125.6 / 97.3 ps | 215.2 / 175.8 ps | 97.7 / 76.5 ps |
| vtune over calibration at -40 C, a swing to 125 C and back | 0.240 to 0.603 V | 0.213 to 0.561 V | 0.380 to 0.554 V |
| bandwidth, least / greatest                    | 1.861 / 2.409 MHz | 2.116 / 2.425 MHz | 1.534 / 2.251 MHz |
| phase margin, least                            | 61.68 deg     | 60.39 deg     | 58.84 deg     |
| lock time, doubled / bypass                    | 18.66 / 16.91 us | 18.66 / 16.91 us | 18.66 / 16.91 us |
| jitter estimate, doubled / bypass              | 0.157 / 0.157 ps | 0.216 / 0.216 ps | 0.135 / 0.135 ps |

The spline follows the ripple of the staggered varactor slices (period about 0.21 V), so the
bandwidth follows it too. Over the three corners the greatest bandwidth is about 1.57 times the
least, and no passive filter brings that below 1.47, so the filter is centred (R1 2.54 kohm) to
leave 2.3% and 3.0% to the two rows in run H, less than the 10% aimed at (listed as loop_bandwidth_margin,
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
The whole deck has not been run at tt with the redrawn pump, the oscillator's raised taps and the
centred filter, so the model's expected agreement is not yet checked against it (listed as
model_static_offset).

### 2.4 Logic

The logic (`rtl/`, described in `doc/logic.rst`) holds the start-up sequencer, the band search
with its neighbour check, the two offset calibrations and the quadrature trim, lock detection by
phase, the reference watchdog and the registers. The lock detector captures the PFD's lock
samples on the falling edge of the reference, away from the edges that clear them, and reads
every reference cycle through synchronisers on both edges of the halved reference clock.
Yosys synthesises the logic to 1,300 generic cells, 205 of them flip-flops. The Icarus reset
test reads no unknown output bit after reset, with or without the reference running. The logic
bench (`benches/logic.py`) runs 17 cases around the model, listed in
`doc/logic.rst`, with 0 failures in run H. The cosim drives the lock samples
with the PFD's own clear and set instants (the extremes of the pfd bench at tt, slow and fast)
and delays the logic's reference by a clock-to-Q of 0.1 to 0.5 ns. The locked flag rises 1.04 us after the detector can first count a clean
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
| doubler  | 34      | 7.3 mA vcc, 0.02 mA vdd       | 0.341 V peak differential at 10 GHz into the outbuf input from the vcobuf with the bypass attached (0.225 V at slow); subharmonic -57.4 dBc at mid codes without mismatch; trim 17.2 deg in 0.56 deg steps, XOR zero at code 11.7; 8-bit offset DACs of at most 0.113 and 0.104 deg a step, +-40.1 and +-29.8 mV (I, Q; +-27.5 mV on Q at fast); hold switches at most 1.272 V through hold and polarity changes (runs hold-2, schematic, doc/doubler_plan.rst) |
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
reads the deck again with the same seed, so each of the 85 runs of a sample sees the same
mismatch. At the first decision (Q offset at mid code, I held at polarity 1) of the 6-bit DAC the XOR mean read
-21.023, +3.240, -9.692 and -3.560 mV at seeds 1 to 4 and +0.081 mV without mismatch, and
seed 1 read the same -21.023 mV in a run of the bench's first commit.

The searches follow `rtl/calibration_search.sv` and `rtl/sequencer.sv`: the Q offset with I
held, then the I offset with Q held, each at polarity 1 and then 0, and the trim twice with the
comparator's inputs swapped for the second pass. That is 42 decisions with the 8-bit offset
codes (34 with the 6-bit codes of run D). Every decision is a transistor run from the
operating point at its codes. That operating point holds the vcobuf's outputs, the followers'
bases and the followers' emitters at the settled doubler's levels, taken once a sample from a
16 ns run at mid codes, and the followers' hold is split by a secant until the I limiter
input's differential in the decision's window matches the settled one within 0.05 mV
(`start_shift_mv`, `start_error_mv`). At the operating point the vcobuf's pair is balanced and
puts out its own offset amplified, -27.8 to +19.1 mV differential at the five seeds against
-12.1 to +6.0 mV while it switches, and without the hold that step reached the I limiter through
the input couplings and moved the I codes of run G 6 to 9 deg from the running null
(doc/failures/doubler-held-calibration-gap.md). The XOR mean is read from 1.2 to 2.0 ns after
the operating point, and the comparator is then clocked from that mean as its settled average,
with dc_dec read 4.85 ns after the clock falls. The subharmonic is read at the outbuf output
over eight input periods from 16 ns. The residual of each path is its duty error in degrees
of crossing shift at its picked code, fitted from the held-path runs of its own search
(doc/failures/doubler-bench-dac-settling.md describes the limits of this timing).

The following table gives the doubler bench of run H at tt, on the schematic doubler with its
8-bit offset DACs, hold-pair bleeds and balance pairs (doc/doubler_plan.rst). Each sample took
77,420 time points and 42 decisions.

| Seed | subharmonic_dbc | offset_i | offset_q | trim | offset_error | trim_error | Residual I, Q (deg) | start_shift_mv | CPU s |
|------|-----------------|----------|----------|------|--------------|------------|---------------------|----------------|-------|
| 1    | -69.049 | 133 | 130 | 12 | 0 | 0 | 0.0191, -0.0650  | 1.558  | 533.0 |
| 2    | -38.120 | 94  | 106 | 9  | 0 | 0 | 0.5558, -0.0696  | -0.341 | 527.6 |
| 3    | -40.720 | 114 | 129 | 15 | 0 | 0 | 0.2797, 0.1849   | 0.201  | 407.4 |
| 4    | -35.068 | 166 | 141 | 12 | 0 | 0 | -0.2655, -0.3177 | 3.296  | 416.1 |
| 5    | -34.074 | 130 | 127 | 14 | 0 | 0 | 0.4586, -0.0699  | -1.655 | 501.5 |

Four samples meet the -35 dBc row and sample 5 misses it by 0.93 dB, so the row stays listed
under subharmonic. Sample 1 alone meets the -45 dBc stretch row. At samples 2 and 5 the held
readings leave the I path 0.56 and 0.46 deg from its null at the picked code, which is about
what sets -38 and -34 dBc, and the cause of that residual is not yet found
(`doubler_calibration_residual`). In run G, with decisions started from a plain operating point,
the same seeds read -16.7 to -29.2 dBc with the I codes of seeds 1, 4 and 5 at 34, 64 and 216.
With decisions read from 16 ns instead (runs gap-6, one sample a run on the doubler before the
bleeds), seeds 1, 3, 4 and 5 read -45.1 to -49.1 dBc at 27 to 30 CPU-minutes a sample. On the
first-cut doubler (commit f563d59) a run without mismatch (`--samples 0`) picked offset codes 32
and 32 and trim 13, which gave -69.9 dBc on that doubler.

Sign-off runs the bench at tt alone, because the row's samples are drawn at the typical corner.
The following table gives the first-cut doubler at slow and fast from `signoff sim` with
`--corner slow --samples 5` and `--corner fast --samples 5` (schematic, commit f563d59), outside
CI and before the redesign. Each sample took 323 to 548 s of wall time.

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

Only seed 2 at fast met the row there. At slow the trim ended low in its range at seeds 1, 3 and
5, and seed 4 set trim_error; the redesign moved the XOR's zero to code 16.6 at slow.

## 3. Simulation time

The CPU time of a transistor deck is set by its number of PSP MOSFETs, about 0.055 ms each a
time point with one run alone. The core holds 279 (`python3 ../shared/tools/mosfet_count.py`
and the loop bench's `mosfets`). With more simulator processes than cores every run took two to
eight times its CPU time alone, so every ngspice process of a command bench holds one of as many
slots as the machine has cores (`windoubler/slots.py`, doc/failures/ci-simulator-slots.md). The
slots are lock files in one folder outside the project, shared by every bench and every copy of
the project on the machine.

A waiting run takes a freed slot in order of class, then of the slots that its bench already
holds, then of arrival. The classes are given in the following table.

| Class | Runs                                                                             | Niceness |
|-------|----------------------------------------------------------------------------------|----------|
| 0     | loop bench at tt: lock search and whole deck                                     | 0        |
| 1     | loop bench: lock search and fit at slow and fast, block runs at every corner     | 5        |
| 2     | everything else                                                                  | 10       |

The model bench takes the loop bench's block runs from the loop bench's folder at the same
corner, where both hold the same cells and header, so no block run is made twice. In a copy with
a planted fault the cells differ, and the model bench makes its own runs.

The following table gives the wall time of every bench run of run H (commit 37fe4fb), as
`.ci/run` prints it from the run folders.

| Bench    | Longest run                                   | Wall time in run H, tt / slow / fast   |
|----------|-----------------------------------------------|----------------------------------------|
| loop     | whole deck at tt, 147,396 points, 27.7 ms     | 4,480 / 4,192 / 4,493 s                |
| model    | lock time and noise; block runs from the loop bench | 864 / 614 / 1,049 s              |
| vco      | oscillator over every band                    | 1,384 / 1,422 / 1,425 s; crossings 731 and 448 s |
| doubler  | a mismatch sample, 77,420 points              | 630 to 924 s a sample at tt            |
| pump     | lock run with real edges                      | 522 / 517 / 964 s                      |
| devices  | whole core in both modes                      | 340 / 338 / 368 s                      |
| output, outbuf, dutycmp | short decks                    | 82 s each or less                      |
| logic    | no corner                                     | 499 s                                  |

The sign-off run began 76 s into run H's 5,353 s. Its benches took 4,494 s, ending with the loop
bench at fast, and its three planted faults took 782 s more, the filter fault's model bench,
which makes its own block runs, the longest. In run G (commit 308aa39), where the model bench
still repeated the loop bench's block runs, the benches took 5,012 s and the whole run 5,969 s.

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
