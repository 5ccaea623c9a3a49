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

RESULTS

## 3. Simulation time

CPUTIME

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
