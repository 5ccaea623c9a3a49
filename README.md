# windoubler

windoubler is a 10 GHz sampling-clock PLL for a time-interleaved ADC, designed at transistor
level on IHP SG13G2. An npn13G2 LC oscillator at 5 GHz is locked to a 250 MHz reference by a
charge-pump loop of 2 MHz bandwidth. An RC-CR quadrature network, a limiter in each phase and a
CML XOR double the oscillator to 10 GHz. A mode bit selects a 5 GHz bypass path for the ADC's
half-rate mode.

Every analog block exists as transistors on the kit, and the whole transistor loop locks at tt
in the sign-off run. The core holds 272 PSP MOSFETs. The logic, the model, the doubler layout
and the corner crossings are still to come (see `signoff/pending`).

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
extracted layout, and none is from the model, which is not built yet. Each names the run that
made it.

The sign-off figures are from the clean-clone `.ci/run` named below (`signoff run
signoff/pll.toml`); the block figures are from the block benches.

### 2.1 Sign-off rows

The following table gives every row that a bench of this configuration measures, at each corner
(schematic). Rows of the model, the logic, its flow and the drawn doubler have no bench yet and
stand in `signoff/pending`.

| Row | Figure | tt | slow | fast | Limit |
|---|---|---|---|---|---|
| osc_low | vco.f_low_ghz | 4.491 | 4.289 | 4.719 | at most 4.88 GHz |
| osc_high | vco.f_high_ghz | 5.667 | 5.440 | 5.920 | at least 5.12 GHz |
| band_overlap | vco.overlap_min_pct | 71.60 | 71.40 | 72.50 | at least 30 % of a band |
| ref_spur | pump.ref_spur_dbc | -74.17 | -66.56 | -74.35 | at most -38 dBc |
| lock_typical | loop.locked | 1 | - | - | at least 1 at tt |
| lock_corners | loop.locked | 1 | 1 | 1 | at least 1 |
| count | cycles.count | 20 | 20 | 20 | exactly 20 |
| correction_sign | cycles.sign_ok | 1 | 1 | 1 | at least 1 |
| power | cycles.power_mw | 31.10 | (25.64) | (38.12) | at most 34.5 mW at tt |
| power_bypass | cycles.power_bypass_mw | 24.41 | (19.98) | (30.13) | at most 34.5 mW at tt |
| vco_device_voltage | vco.vmax_lv | 1.233 | 1.200 | 1.292 | at most 1.32 V |
| outbuf_leakage | outbuf.leak_dbc | -91.74 | -87.59 | -97.00 | at most -55 dBc |
| dutycmp_device_voltage | dutycmp.vmax_lv | 1.223 | 1.165 | 1.285 | at most 1.32 V |
| dutycmp_decision | dutycmp.decisions_ok | 1 | 1 | 1 | at least 1 |
| bias_device_voltage | devices.vmax_bias | 1.200 | 1.140 | 1.260 | at most 1.32 V |
| vcobuf_device_voltage | devices.vmax_vcobuf | 0.991 | 0.981 | 1.033 | at most 1.32 V |
| div2_device_voltage | devices.vmax_div2 | 1.090 | 1.028 | 1.143 | at most 1.32 V |
| cml2cmos_device_voltage | devices.vmax_cml2cmos | 1.242 | 1.172 | 1.305 | at most 1.32 V |
| doubler_device_voltage | devices.vmax_doubler | 1.220 | 1.160 | 1.278 | at most 1.32 V |
| bypass_device_voltage | devices.vmax_bypass | 1.202 | 1.142 | 1.262 | at most 1.32 V |
| outbuf_device_voltage | devices.vmax_outbuf | 1.203 | 1.142 | 1.263 | at most 1.32 V |
| pump_sign | pump.sign_ok | 1 | 1 | 1 | at least 1 |
| pump_release_step | pump.release_step_mv | 1.543 | 1.812 | 2.926 | at most 5 mV |

The power rows bind at tt only, so the slow and fast figures, read from the same runs, are in
brackets. The fast figure of lock_corners is from the bench as committed (see section 2.2). The
pump's reference spur is -74 dBc at tt with 335 uV of 250 MHz on vtune. The project rows
after `power_bypass` hold design review findings R5, R7, R8, F2 and F3. The outbuf bench also
gives 363, 354 and 367 mV peak differential at 10 GHz into 200 fF per side (tt, slow, fast),
and the vco bench a drift of -23 to -26 ppm/K from -40 to 125 C at tt, which the varactor covers
with 0.23 band steps to spare at tt, 0.14 at slow and 0.03 at fast (range in band steps either
side of vpreset at 4.88 and 5.12 GHz).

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

The following table gives the figures of the whole deck at tt (`loop` bench of the clean-clone
`.ci/run` of 20 December 2026, schematic).

| Figure                                   | tt                   |
|------------------------------------------|----------------------|
| band, vpreset, lock voltage              | 15, 0.450 V, 0.469 V |
| Kvco at the lock voltage                 | 143.7 MHz/V          |
| oscillator over 20 ns before the loop acts | 5.00033 GHz, against 5.00000 GHz |
| locked                                   | 1                    |
| static phase error                       | -27.4 ps             |
| drift of the phase error, last 100 cycles | 0.64 ps             |
| settled within 2 ps of the static error  | 0.372 us after the step |
| cycle slips                              | 0                    |
| vtune at the end                         | 0.471 V              |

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

The following table gives the loop bench at slow and fast. The slow figures are from the same
`.ci/run`; the fast figures are from `signoff sim signoff/pll.toml loop --corner fast` of the
committed bench, because in that `.ci/run` the fit run at fast stopped on a negative
tuning-node capacitance, since mended (`doc/failures/loop-tuning-capacitance-baseline.md`).

| Figure                                   | slow          | fast          |
|------------------------------------------|---------------|---------------|
| band, vpreset, lock voltage              | 9, 0.457 V, 0.522 V | 23, 0.443 V, 0.560 V |
| Kvco at the lock voltage                 | 174.3 MHz/V   | 159.1 MHz/V   |
| tuning-node capacitance, divider delay   | 4.43 pF, 41 ps | 5.04 pF, 182 ps |
| settling run: locked, drift              | 1, 1.65 ps    | 1, 0.58 ps    |
| settling run: static error, settled in   | -26.7 ps, 0.62 us | 10.5 ps, 0.43 us |
| ten transistor cycles: count, sign       | 20, 1         | 20, 1         |
| locked                                   | 1             | 1             |

The committed bench, run again at slow with `signoff sim`, gave the same band and locked = 1,
with a tuning-node capacitance of 4.33 pF from the mended fit and a drift of 1.51 ps.

The whole transistor deck at slow and fast (`make lock-corners`) was run once outside CI. At
slow it did not meet the criterion: no slip and 20 cycles in every feedback period, but a drift
of 2.15 ps over the last 100 cycles against 2 ps, with a static error of -66.9 ps (177,784
points, 24.8 ms a point with other runs beside it). It started from the lock voltage of the
first, unrefined estimate, which at slow equals the refined one within 1 mV. The run at fast was
stopped before its end to leave the cores to CI, so the whole deck at fast has no result yet.

### 2.3 Blocks

The following table gives the main figures of each block bench at tt (schematic, `make
block-NAME` or the block bench run by hand at each corner).

| Cell     | MOSFETs | Supply current at tt          | Figures at tt                                                   |
|----------|---------|-------------------------------|-----------------------------------------------------------------|
| pfd      | 44      | 0.14 mA vdd                   | minimum UP and DN pulse 177 and 195 ps (259 and 281 ps at slow); lock samples 0.30 ns after each edge |
| cp       | 17      | 0.85 mA vdd                   | 594 and 596 uA at 0.45 V; UP and DN within 2.1% from 0.3 to 0.9 V; vtune step 0.7 mV at preset release |
| lpf      | 0       | none                          | R1 2.98 kohm, C1 128.7 pF, C2 1.33 pF, R3 895 ohm, C3 0.65 pF   |
| bias     | 19      | 0.22 mA vdd, 0.01 mA vcc      | vbt 0.514 V, 99.9 uA into the pump, vpreset 0.450 V; settles in 33 ns after a 3 ns ramp |
| vco      | 16      | 3.0 mA vcc, 0.30 mA vdd       | 4.491 to 5.667 GHz over the bank; Kvco 154 MHz/V at 0.45 V; varactor gates lag vtune by at most 1.3 deg at 2 MHz |
| vcobuf   | 3       | 1.0 mA vcc each               | 331 mV per side into 40 fF                                      |
| div2     | 6       | 0.95 mA vcc each              | divides at 5 and 6 GHz, 360 mV peak differential                |
| cml2cmos | 10      | 0.10 to 0.13 mA vdd           | duty 49.1 to 50.7% from 1.075 to 1.5 GHz                        |
| div23    | 18      | 0.27 to 0.30 mA vdd, the pair | MMD divides by 16 to 28 at 5 GHz and by 28 at 6 GHz at every corner |
| fcount   | 40      | 0.27 mA vdd counting          | five bits, exact modulo 32 at 1.25 and 1.5 GHz at every corner  |
| doubler  | 34      | 6.0 mA vcc, 0.03 mA vdd       | 0.20 V peak differential at 10 GHz from the vcobuf with the bypass attached; subharmonic -65 dBc at mid codes without mismatch; trim 17.5 deg in 0.57 deg steps; offset DAC 0.12 deg a step, +-13.2 and +-10.9 mV |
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

| Bench or run                      | ms a point, tt | Time points           | Wall time in `.ci/run`, tt / slow / fast |
|-----------------------------------|----------------|-----------------------|------------------------------------------|
| loop, whole deck at tt            | 24.3           | 177,507               | 4,916 s with its band search             |
| loop, settling run at slow        | 4.7            | 187,726               | 2,274 s with ten transistor cycles       |
| cycles (eight whole-core runs)    | 34.9           | about 15,000 a run    | 1,795 / 1,727 / 2,159 s                  |
| pump                              | 12.5           | about 12,000 a run    | 422 / 387 / 601 s                        |
| vco                               | 3.4            | about 110,000         | 590 / 614 / 625 s                        |
| devices                           |                | 2,400 a run           | 131 / 121 / 156 s                        |
| dutycmp, outbuf                   |                |                       | 86 to 113 s                              |

These figures are from the clean-clone `.ci/run` of 20 December 2026 on 8 cores, with up to
16 runs side by side and up to three runs of the loop bench outside CI beside it, which is why
the whole deck took 24 ms a point against about 15 ms alone. That `.ci/run` took 88 minutes,
of which 82 for the benches and 5.5 for the planted fault, which reruns the short pump bench at
every corner. Every run of the command benches other than the whole deck starts at a lower
priority, so that the whole deck, which sets the length of the run, keeps a core.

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
