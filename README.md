# windoubler

windoubler is a 10 GHz sampling-clock PLL for a time-interleaved ADC, designed at transistor
level on IHP SG13G2. An npn13G2 LC oscillator at 5 GHz is locked to a 250 MHz reference by a
charge-pump loop of 2 MHz bandwidth. An RC-CR quadrature network, a limiter in each phase and a
CML XOR double the oscillator to 10 GHz. A mode bit selects a 5 GHz bypass path for the ADC's
half-rate mode.

Every analog block exists as transistors on the kit, and the whole transistor loop locks at tt
in the sign-off run. The core holds 272 PSP MOSFETs. The control logic is synthesisable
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
2.196 MHz at tt in a run of that bench alone (13.5 minutes). The power rows bind at tt only; the cycles bench also gives 38.12 mW (30.13 mW in bypass) at
fast. The step comparison model_vs_transistors is printed at tt only, where the whole deck runs
(listed for slow and fast). The pump's reference spur is -74 dBc at tt with 335 uV of 250 MHz on vtune. The project rows
after `power_bypass` hold design review findings R5, R7, R8, F2 and F3. The outbuf bench also
gives 363, 354 and 367 mV peak differential at 10 GHz into 200 fF per side (tt, slow, fast),
and the vco bench a drift of -23 to -26 ppm/K from -40 to 125 C at tt, which the varactor covers
with 0.23 band steps to spare at tt, 0.14 at slow and 0.03 at fast (range in band steps either
side of vpreset at 4.88 and 5.12 GHz).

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

The model's settled error is -11.7 ps against the deck's -27.9 ps, so the step comparison takes
each response about its own settled error (section 2.3); the step reaches the PFD as 29.8 ps,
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
makes at each corner through the sign-off header and netlist: the bank and tuning curve from
oscillator runs at the deck's step, the drift from runs at -40 and 125 C, the pump's charge per
phase error and the PFD's minimum pulse from the phase subckt, the filter's values from the
netlist, the tuning-node admittance from an AC run of the vco, and the divider's delay. The
following table gives the model bench at each corner (run C, model with schematic
parameters; jitter is an estimate).

| Figure                                         | tt            | slow          | fast          |
|------------------------------------------------|---------------|---------------|---------------|
| band, lock voltage, Kvco                       | 15, 0.469 V, 143.7 MHz/V | 9, 0.522 V, 174.3 MHz/V | 23, 0.560 V, 159.1 MHz/V |
| pump gain UP / DN near lock                    | 751 / 641 uA  | 623 / 548 uA  | 880 / 726 uA  |
| vtune over calibration at -40 C and a swing to 125 C and back | 0.198 to 0.562 V | 0.361 to 0.538 V | 0.311 to 0.482 V |
| bandwidth (open-loop unity gain), least / greatest | 2.196 / 2.386 MHz | 2.312 / 2.474 MHz | 2.090 / 2.113 MHz |
| phase margin, least                            | 60.0 deg      | 60.6 deg      | 60.4 deg      |
| closed-loop -3 dB point at the lock voltage    | 3.51 MHz      | 3.72 MHz      | 3.16 MHz      |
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
PFD held in reset. The bench's tuning curve is a cubic through ten oscillator runs, which
smooths the ripple of the staggered varactor slices: at fast it gives 127 MHz/V at the lock
voltage against 142 MHz/V from a local fit of the same runs, so the bandwidth at fast reads
about 10% low (model, worked by hand from the model bench's oscillator runs on the schematic;
listed). The lock time comes from the logic running in Icarus under cocotb around the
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

### 2.4 Logic

The logic (`rtl/`, described in `doc/logic.rst`) holds the start-up sequencer, the band search
with its neighbour check, the two offset calibrations and the quadrature trim, lock detection by
phase, the reference watchdog and the registers. The lock detector reads the PFD's lock samples
in every reference cycle, through synchronisers on both edges of the halved reference clock.
Yosys synthesises the logic to 1,307 generic cells, 204 of them flip-flops. The Icarus reset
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
| pfd      | 44      | 0.14 mA vdd                   | minimum UP and DN pulse 177 and 195 ps (259 and 281 ps at slow); lock samples 0.30 ns after each edge |
| cp       | 17      | 0.85 mA vdd                   | 594 and 596 uA at 0.45 V; UP and DN within 2.1% from 0.3 to 0.9 V; vtune step 0.7 mV at preset release |
| lpf      | 0       | none                          | R1 2.98 kohm, C1 128.7 pF, C2 1.33 pF, R3 895 ohm, C3 0.65 pF   |
| bias     | 19      | 0.22 mA vdd, 0.01 mA vcc      | vbt 0.514 V, 99.9 uA into the pump, vpreset 0.450 V; settles in 33 ns after a 3 ns ramp |
| vco      | 16      | 3.0 mA vcc, 0.30 mA vdd       | 4.491 to 5.667 GHz over the bank; Kvco 154 MHz/V at 0.45 V; varactor gates lag vtune by at most 1.3 deg at 2 MHz |
| vcobuf   | 3       | 1.0 mA vcc each               | 331 mV per side into 40 fF; tail at least 0.21 V at slow, -40 C and 1.425 V |
| div2     | 6       | 0.95 mA vcc each              | divides at 5 and 6 GHz, 360 mV peak differential                |
| cml2cmos | 10      | 0.10 to 0.13 mA vdd           | duty 49.1 to 50.7% from 1.075 to 1.5 GHz                        |
| div23    | 18      | 0.27 to 0.30 mA vdd, the pair | MMD divides by 16 to 28 at 5 GHz and by 28 at 6 GHz at every corner |
| fcount   | 40      | 0.27 mA vdd counting          | five bits, exact modulo 32 at 1.25 and 1.5 GHz at every corner  |
| doubler  | 34      | 7.2 mA vcc, 0.03 mA vdd       | 0.345 V peak differential at 10 GHz into the outbuf input from the vcobuf with the bypass attached (0.228 V at slow); subharmonic -62 dBc at mid codes without mismatch; trim 17.2 deg in 0.56 deg steps, XOR zero at code 10.5; offset DAC 0.135 and 0.122 deg a step, +-13.2 and +-9.0 mV (doc/doubler_plan.rst) |
| bypass   | 5       | 1.05 mA vcc in bypass only    | loads the vcobuf by 0.009 dB in doubled mode                    |
| outbuf   | 10      | 5.9 mA vcc                    | see the sign-off rows                                           |
| dutycmp  | 21      | 0.03 mA vcc, 0.007 mA vdd     | one trim code of duty is +-1.68 mV at the comparator            |

The linear loop of `benches/lpf_loop.py`, from the filter's transimpedance with the oscillator's
tuning node as its load, gives a unity-gain frequency of 1.98 MHz and 59.9 deg of phase margin
at tt with nominal Kvco, and 1.57 to 2.44 MHz with at least 58.2 deg over Kvco +-15% at tt,
slow and fast. These are schematic figures through a linear model, not the model bench.

## 3. Simulation time

The CPU time of a transistor deck is set by its number of PSP MOSFETs, about 0.055 ms each a
time point with one run alone and more with eight runs side by side. The core holds 272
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
| loopgain (tt only, after run C)   |                |                       | 809 s alone (`signoff sim`)              |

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
