# windoubler

windoubler is a 10 GHz sampling-clock PLL for a time-interleaved ADC, designed at transistor
level on IHP SG13G2. An npn13G2 LC oscillator at 5 GHz is locked to a 250 MHz reference by a
charge-pump loop of 2 MHz bandwidth. An RC-CR quadrature network, a limiter in each phase and a
CML XOR double the oscillator to 10 GHz. A mode bit selects a 5 GHz bypass path for the ADC's
half-rate mode.

The design is a first cut: every block exists as transistors on the kit and works at tt in its
own bench, and the blocks are joined in one analog core. The logic, the model, the doubler
layout and the corner work are still to come (see `signoff/pending`).

## 1. Block diagram

The loop and the output path are shown below. Leaf cells are xschem schematics in `xschem/`,
and the levels above are hand-written SPICE in `spice/`.

```
ref ──► pfd ──► cp ──► lpf ──vtune──► vco ◄── coil (pi model)
         ▲                              │
         │                              ├─► vcobuf ─► div2 ─► div2 ─► cml2cmos ─┬─► div23 ─► div23 ─┐
         │                              │                                       └─► fcount          │
         └─────────── fb 250 MHz ───────┼───────────────────────────────────────────────────────────┘
                                        │
                                        └─► vcobuf ─┬─► doubler ─────► outbuf ─► out_p, out_n
                                                    │      │ 10 GHz      ▲
                                                    └─► bypass ──────────┘ 5 GHz
                                                           │
                                                           └─► dutycmp ─► decision to the logic
```

## 2. Results

Every figure below is from the schematic netlists (with estimated wire loads), not from an
extracted layout, and none is from the model, which is not built yet. Each names the run that
made it. The sign-off figures are from `signoff run signoff/pll.toml` as run by `.ci/run`; the
block figures are from `make block-NAME` at tt.

### 2.1 Sign-off rows

The following table gives every row that a bench of this configuration measures.

| Row                      | Figure                  | tt      | slow    | fast    | Limit        |
|--------------------------|-------------------------|---------|---------|---------|--------------|
| osc_low                  | vco.f_low_ghz           | 4.492   | 4.290   | 4.720   | at most 4.88 |
| osc_high                 | vco.f_high_ghz          | 5.666   | 5.436   | 5.922   | at least 5.12|
| band_overlap             | vco.overlap_min_pct     | 71.1    | 70.0    | 72.2    | at least 30  |
| vco_device_voltage       | vco.vmax_lv (V)         | 1.237   | 1.200   | 1.297   | at most 1.32 |
| outbuf_leakage           | outbuf.leak_dbc         | -94.5   | -90.2   | -92.3   | at most -55  |
| dutycmp_device_voltage   | dutycmp.vmax_lv (V)     | 1.237   | 1.174   | 1.300   | at most 1.32 |
| dutycmp_decision         | dutycmp.decisions_ok    | 1       | 1       | 1       | at least 1   |
| count                    | cycles.count            | 20      | 20      | 20      | exactly 20   |
| correction_sign          | cycles.sign_ok          | 0       | 0       | 0       | at least 1   |
| power                    | cycles.power_mw         | 30.2    | (23.7)  | (36.5)  | at most 34.5 at tt |
| power_bypass             | cycles.power_bypass_mw  | 23.7    | (19.6)  | (27.1)  | at most 34.5 at tt |

The power rows bind at tt only, so the slow and fast figures are in brackets. correction_sign
is not met. At slow and fast the band code chosen for tt leaves the oscillator far off
frequency, so the phase error runs away within the ten cycles. At tt the pump node falls by 90
to 120 mV in all four runs whatever the sign of the phase error, which points at an offset in
the pump's sink current after power-up (see `doc/failures/cp-sink-hold-startup.md`); the cause
is not found yet.

The outbuf bench also gives 363, 354 and 368 mV peak differential at 10 GHz into 200 fF per
side (tt, slow, fast). The last four rows of the table are project rows for design review
findings R5, R7 and R8.

### 2.2 Lock

The whole transistor loop (`benches/loop.sp`, `make lock`) has not been run to its end. It
costs about 40 ms of CPU a time point at tt and needs about 240,000 points at a 5 ps step (1.2
us), about 2.7 hours, which is beyond CI's limit, so its bench stands outside the sign-off
configuration and the lock rows are pending.

The loop itself has been closed once around the transistor PFD, pump, filter and bias, with
the Verilog-A oscillator and the XSPICE divider (`make block-loop_va`, tt). It locked by the
criterion of the loop bench: no cycle slip, 20 oscillator cycles in every feedback period, and
the phase error drifting 1.97 ps over the last 100 reference cycles (limit 2 ps). The static
phase error was 30 ps and the settling time 1.10 us, after a start that pumped 0.8 pC out of the
filter (`doc/failures/loop-first-edge-kick.md`). That run took 3,025 s of CPU for 334,000
points. It was made with the pfd and bias cells as they stood before the PFD lock samples were
rebuilt and before the bias start-up was revised, and has not been repeated with the committed
cells.

### 2.3 Blocks

The following table gives the main figure of each block bench at tt.

| Cell     | Current at tt                   | Figures                                                            |
|----------|---------------------------------|--------------------------------------------------------------------|
| pfd      | 0.19 mA vdd                     | minimum UP and DN pulse 535 ps; lock samples 1.08 ns after each edge; dirty_fb = 1 for feedback 0.3 ns and 1 ns early |
| cp       | 0.59 mA vdd                     | 198 uA; UP and DN within 0.4% at 0.3 to 0.9 V                      |
| lpf      | none                            | R1 9.03 kohm, C1 44.7 pF, C2 1.40 pF, R3 2.65 kohm, C3 0.70 pF     |
| bias     | 0.25 mA vcc, 0.04 mA vdd        | 100.5 uA into the pump, vbt 0.516 V, vpreset 0.450 V, settles 14 ns after a 3 ns ramp |
| vco      | 3.0 mA vcc, 0.05 mA vdd         | code 15: 4.975, 4.998, 5.022 GHz at vtune 0.3, 0.45, 0.6 V; Kvco 156 MHz/V at 0.45 V (sign-off `vco` bench) |
| vcobuf   | 1.0 mA vcc each                 | 331 mV per side into 40 fF                                         |
| div2     | 0.95 mA vcc each                | divides at 5 and 6 GHz, 360 mV peak differential                   |
| cml2cmos | 0.16 mA vdd                     | 49% duty, 192 ps                                                   |
| div23    | 0.07 and 0.03 mA vdd            | MMD divides by 16, 20 and 28 at 5 GHz, by 20 at 6 GHz              |
| fcount   | 0.16 mA vdd counting            | 125 counts in 100 ns at 1.25 GHz, 150 at 1.5 GHz                   |
| doubler  | 6.3 mA vcc, 0.14 mA vdd         | 0.23 V peak differential at 10 GHz; subharmonic -49.0 dBc at mid offset codes; trim span 18.0 deg; DAC step 0.140 deg |
| bypass   | 1.0 mA vcc in bypass only       | input shunt 16.7 dB in doubled mode                                |
| outbuf   | 6.1 mA vcc                      | see the table above                                                |
| dutycmp  | 0.035 mA vdd                    | average settles in 40 ns                                           |

## 3. Simulation time

Design review finding R10 asks for the CPU time of every bench. The kit's PSP MOSFET model costs
about 13 us per device per Newton iteration on this machine, so the MOSFET count sets the time.
The following table gives the figures measured at tt.

| Bench or run            | CPU per time point | Time points         | CPU time            | Source                           |
|-------------------------|--------------------|---------------------|---------------------|----------------------------------|
| vco                     | 3.0 ms             | 13 codes, 5 levels  | 4.7 min             | `vco.ms_per_point`, sign-off run |
| outbuf                  |                    |                     | 1 to 1.5 min        | wall time of the sign-off run    |
| dutycmp                 |                    |                     | about 4 min         | wall time of the sign-off run    |
| cycles                  | 61 ms              | about 10,000 a run  | 5 runs, 4 side by side, 30 min wall | `cycles.ms_per_point` in CI, 8 cores shared |
| loop (whole core)       | about 40 ms        | about 240,000       | about 2.7 hours     | 10 ns and 30 ns runs of the core, outside CI |
| loop_va (behavioural)   | 9 ms               | 334,000             | 50 min              | `make block-loop_va`             |

The whole loop therefore runs outside CI (`make lock`, configuration `benches/lock.toml`), and
its rows stand in `signoff/pending` until the MOSFET count comes down. `.ci/run` prints the wall
time of every bench run after the sign-off. A whole `.ci/run` on 8 cores took 58 minutes: 30 for
the benches and 27 for the planted fault, which reruns cycles at every corner.

## 4. Tools

The project needs the kit's tools on the PATH (ngspice, xschem, OpenVAF), Python 3 with the
packages of `requirements.txt`, and `signoff`, the sign-off command of this workplace. Only a
`signoff run` whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that every
failure stands in `signoff/pending`, the one list of what is not met or not built yet.

## 5. Use

Two commands do all the set-up and running.

| Command     | What it does                                                                           |
|-------------|----------------------------------------------------------------------------------------|
| `make test` | netlists, models and the pytest suite that `.ci/run` calls                             |
| `make lock` | netlists, models and the whole transistor loop at tt, with the lock transient plot     |

`.ci/run` builds everything from source, runs `make test`, then `signoff run` on every
configuration in `signoff/`, and prints the wall time of each bench run. `make block-NAME` runs
the block bench `benches/blocks/NAME.sp` at tt while a block is designed.

## 6. Files

The repository is laid out as follows.

| Folder        | Contents                                                          |
|---------------|-------------------------------------------------------------------|
| `xschem/`     | leaf cells                                                        |
| `spice/`      | coil model, feedback divider, analog core, behavioural models     |
| `va/`         | Verilog-A oscillator for the settling run                         |
| `benches/`    | sign-off benches, their scripts, block benches                    |
| `windoubler/` | measurements and ngspice runs (product code)                      |
| `tests/`      | pytest suite, test cases, planted faults                          |
| `signoff/`    | sign-off configuration, locked limits, pending list               |
| `doc/`        | design review record, design failures, plots                      |
