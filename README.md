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

The sign-off figures are from a clean-clone `.ci/run` of 21 December 2026 (run D, commit
@commit@, `signoff run signoff/pll.toml`, empty HOME, 8 cores, nothing else running), which
ended @verdict@ with every failure in `signoff/pending`. The block figures are from the block
benches.

### 2.1 Sign-off rows

The following table gives every row of this configuration at each corner, from run D
(schematic; model rows from the model). A range gives the least and greatest of a row's samples
or points. Rows of the logic's flow have no bench yet, and they and every missed row stand in
`signoff/pending`.

@rows_table@

The power rows bind at tt only. The row bandwidth_typical is the target of the planted filter
fault and reads the `loopgain` bench, which makes the model bench's block runs and loop figures
alone, so that the fault reruns a short bench. The project rows after `power_bypass` hold design
review findings R5, R7, R8, F2, F3, H2 and H6 and M6. The rows vco_range_cold_slow,
vco_startup_cold_slow and vco_range_hot_fast run the vco bench at two corner crossings of
Specification §15, where the oscillator's margins are thinnest (slow models at -40 C, and fast
models at 125 C with vdd at 1.14 V). The pump's match is taken from its static UP and DN
currents in 50 mV steps over the vtune that the loop can reach at the corner with margin (0.15
to 0.65 V at tt, 0.20 to 0.60 V at slow, 0.15 to 0.60 V at fast). The row output_swing drives
outbuf from the doubler as in the core, with the vcobuf driven by the tank's swing and the
bypass attached, at mid codes, into 200 fF a side.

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

The following table gives the loop bench of run D at each corner (schematic).

| Figure                                         | tt              | slow            | fast            |
|------------------------------------------------|-----------------|-----------------|-----------------|
| band, vpreset, lock voltage                    | @loop.tt.band@, @loop.tt.vpreset@ V, @loop.tt.vlock@ V | @loop.slow.band@, @loop.slow.vpreset@ V, @loop.slow.vlock@ V | @loop.fast.band@, @loop.fast.vpreset@ V, @loop.fast.vlock@ V |
| Kvco at the lock voltage                       | @loop.tt.kvco_mhz_per_v@ MHz/V | @loop.slow.kvco_mhz_per_v@ MHz/V | @loop.fast.kvco_mhz_per_v@ MHz/V |
| oscillator over 20 ns before the step (target 5.00000 GHz) | @loop.tt.f_start_ghz@ GHz | @loop.slow.f_start_ghz@ GHz | @loop.fast.f_start_ghz@ GHz |
| whole deck: locked, drift, slips               | @loop.tt.locked@, @loop.tt.drift_ps@ ps, @loop.tt.slips@ | - | - |
| whole deck: settled within 2 ps of its static error | @loop.tt.settle_us@ us | - | - |
| whole deck: first error, mean of the last cycles | @loop.tt.step_first_error_ps@, @loop.tt.step_settled_error_ps@ ps | @loop.slow.step_first_error_ps@, @loop.slow.step_settled_error_ps@ ps | @loop.fast.step_first_error_ps@, @loop.fast.step_settled_error_ps@ ps |
| model's mean over the same cycles              | @loop.tt.model_static_error_ps@ ps | @loop.slow.model_static_error_ps@ ps | @loop.fast.model_static_error_ps@ ps |
| model against the deck (step_error_pct), cycles | @loop.tt.step_error_pct@ %, @loop.tt.step_cycles@ | @loop.slow.step_error_pct@ %, @loop.slow.step_cycles@ | @loop.fast.step_error_pct@ %, @loop.fast.step_cycles@ |
| whole deck: time points, ms a point            | @loop.tt.points@, @loop.tt.ms_per_point@ ms | @loop.slow.points@, @loop.slow.ms_per_point@ ms | @loop.fast.points@, @loop.fast.ms_per_point@ ms |
| tuning-node capacitance, divider delay         | @loop.tt.ctune_pf@ pF, @loop.tt.divider_delay_ps@ ps | @loop.slow.ctune_pf@ pF, @loop.slow.divider_delay_ps@ ps | @loop.fast.ctune_pf@ pF, @loop.fast.divider_delay_ps@ ps |
| settling run: locked, drift                    | @loop.tt.settle_locked@, @loop.tt.settle_drift_ps@ ps | @loop.slow.settle_locked@, @loop.slow.settle_drift_ps@ ps | @loop.fast.settle_locked@, @loop.fast.settle_drift_ps@ ps |
| settling run: static error, step at the PFD    | @loop.tt.settle_static_error_ps@, @loop.tt.settle_step_ps@ ps | @loop.slow.settle_static_error_ps@, @loop.slow.settle_step_ps@ ps | @loop.fast.settle_static_error_ps@, @loop.fast.settle_step_ps@ ps |
| model against the settling run                 | @loop.tt.settle_error_pct@ % | @loop.slow.settle_error_pct@ % | @loop.fast.settle_error_pct@ % |
| ten cycles: count, sign                        | @loop.tt.count@, @loop.tt.sign_ok@ | @loop.slow.count@, @loop.slow.sign_ok@ | @loop.fast.count@, @loop.fast.sign_ok@ |
| power, doubled / bypass                        | @loop.tt.power_mw@ / @loop.tt.power_bypass_mw@ mW | @loop.slow.power_mw@ / @loop.slow.power_bypass_mw@ mW | @loop.fast.power_mw@ / @loop.fast.power_bypass_mw@ mW |
| locked                                         | @loop.tt.locked@ (whole deck) | @loop.slow.locked@ (settling run and ten cycles) | @loop.fast.locked@ (settling run and ten cycles) |

The step reaches the PFD smaller than 50 ps, because the reference's inverter delays the
reference edge (listed as settle_step). The lock transient is plotted in
`doc/img/lock_transient.png` from the whole deck at tt of run C, before the pump, filter,
oscillator and doubler changes of run D.

The whole transistor deck to lock at slow and fast (`make lock-corners`) was last run before
those changes. At slow it did not meet the criterion: no slip and 20 cycles in every feedback
period, but a drift of 2.15 ps over the last 100 cycles against 2 ps, with a static error of
-66.9 ps (177,784 points, 24.8 ms a point with other runs beside it). At fast every attempt was
stopped by the bench's time limit with CI runs beside it, so the whole deck to lock at fast has
no result. It has not been run since, because it needs the machine alone for about 75 minutes
(listed as lock_whole_corners).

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
AC run of the vco, and the divider's delay. The following table gives the model bench at each
corner (run D, model with schematic parameters; jitter is an estimate).

| Figure                                         | tt            | slow          | fast          |
|------------------------------------------------|---------------|---------------|---------------|
| band, lock voltage, spline slope there         | @model.tt.band@, @model.tt.vlock@ V, @model.tt.kvco_curve_mhz_per_v@ MHz/V | @model.slow.band@, @model.slow.vlock@ V, @model.slow.kvco_curve_mhz_per_v@ MHz/V | @model.fast.band@, @model.fast.vlock@ V, @model.fast.kvco_curve_mhz_per_v@ MHz/V |
| pump gain UP / DN near lock, MMD edge          | @model.tt.icp_up_ua@ / @model.tt.icp_dn_ua@ uA | @model.slow.icp_up_ua@ / @model.slow.icp_dn_ua@ uA | @model.fast.icp_up_ua@ / @model.fast.icp_dn_ua@ uA |
| PFD static error, MMD edge / kit inverter      | @model.tt.pfd_static_ps@ / @model.tt.pfd_static_inverter_ps@ ps | @model.slow.pfd_static_ps@ / @model.slow.pfd_static_inverter_ps@ ps | @model.fast.pfd_static_ps@ / @model.fast.pfd_static_inverter_ps@ ps |
| lock windows, reference / feedback lead        | @model.tt.window_ref_ps@ / @model.tt.window_fb_ps@ ps | @model.slow.window_ref_ps@ / @model.slow.window_fb_ps@ ps | @model.fast.window_ref_ps@ / @model.fast.window_fb_ps@ ps |
| vtune over calibration at -40 C, a swing to 125 C and back | @model.tt.vtune_swing_min@ to @model.tt.vtune_swing_max@ V | @model.slow.vtune_swing_min@ to @model.slow.vtune_swing_max@ V | @model.fast.vtune_swing_min@ to @model.fast.vtune_swing_max@ V |
| bandwidth (open-loop unity gain), least / greatest | @model.tt.bw_min_mhz@ / @model.tt.bw_max_mhz@ MHz | @model.slow.bw_min_mhz@ / @model.slow.bw_max_mhz@ MHz | @model.fast.bw_min_mhz@ / @model.fast.bw_max_mhz@ MHz |
| phase margin, least                            | @model.tt.pm_min_deg@ deg | @model.slow.pm_min_deg@ deg | @model.fast.pm_min_deg@ deg |
| closed-loop -3 dB point at the lock voltage    | @model.tt.f3db_mhz@ MHz | @model.slow.f3db_mhz@ MHz | @model.fast.f3db_mhz@ MHz |
| lock time from reset, doubled / bypass         | @model.tt.lock_us@ / @model.tt.lock_bypass_us@ us | @model.slow.lock_us@ / @model.slow.lock_bypass_us@ us | @model.fast.lock_us@ / @model.fast.lock_bypass_us@ us |
| jitter, 10 kHz to 100 MHz, doubled / bypass (estimate) | @model.tt.jitter_ps@ / @model.tt.jitter_bypass_ps@ ps | @model.slow.jitter_ps@ / @model.slow.jitter_bypass_ps@ ps | @model.fast.jitter_ps@ / @model.fast.jitter_bypass_ps@ ps |

The spline follows the ripple of the staggered varactor slices (period about 0.21 V), so the
bandwidth follows it too. Over the three corners the greatest bandwidth is about 1.57 times the
least, and no passive filter brings that below 1.47, so the filter is centred (R1 2.54 kohm) to
leave about 3% to each row, less than the 10% aimed at (listed as loop_bandwidth_margin,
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
In run D, with the redrawn pump, the oscillator's raised taps and the centred filter, the whole
deck at tt settled at @loop.tt.step_settled_error_ps@ ps and the model at
@loop.tt.model_static_error_ps@ ps over the same cycles (section 2.2).

### 2.4 Logic

The logic (`rtl/`, described in `doc/logic.rst`) holds the start-up sequencer, the band search
with its neighbour check, the two offset calibrations and the quadrature trim, lock detection by
phase, the reference watchdog and the registers. The lock detector captures the PFD's lock
samples on the falling edge of the reference, away from the edges that clear them, and reads
every reference cycle through synchronisers on both edges of the halved reference clock.
Yosys synthesises the logic to 1,300 generic cells, 205 of them flip-flops. The Icarus reset
test reads no unknown output bit after reset, with or without the reference running. The logic
bench (`benches/logic.py`) runs @logic.*.cases@ cases around the model, listed in
`doc/logic.rst`, with @logic.*.failures@ failures in run D. The cosim drives the lock samples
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

The following table gives the doubler bench of run D at tt, on the redesigned schematic doubler
(doc/doubler_plan.rst). Each sample took @doubler.tt_sample_1.points@ time points (sample 1).

| Seed | subharmonic_dbc | offset_i | offset_q | trim | offset_error | trim_error | Residual I, Q (deg) | CPU s |
|------|-----------------|----------|----------|------|--------------|------------|---------------------|-------|
| 1    | @doubler.tt_sample_1.subharmonic_dbc@ | @doubler.tt_sample_1.offset_i@ | @doubler.tt_sample_1.offset_q@ | @doubler.tt_sample_1.trim@ | @doubler.tt_sample_1.offset_error@ | @doubler.tt_sample_1.trim_error@ | @doubler.tt_sample_1.residual_i_deg@, @doubler.tt_sample_1.residual_q_deg@ | @doubler.tt_sample_1.cpu_s@ |
| 2    | @doubler.tt_sample_2.subharmonic_dbc@ | @doubler.tt_sample_2.offset_i@ | @doubler.tt_sample_2.offset_q@ | @doubler.tt_sample_2.trim@ | @doubler.tt_sample_2.offset_error@ | @doubler.tt_sample_2.trim_error@ | @doubler.tt_sample_2.residual_i_deg@, @doubler.tt_sample_2.residual_q_deg@ | @doubler.tt_sample_2.cpu_s@ |
| 3    | @doubler.tt_sample_3.subharmonic_dbc@ | @doubler.tt_sample_3.offset_i@ | @doubler.tt_sample_3.offset_q@ | @doubler.tt_sample_3.trim@ | @doubler.tt_sample_3.offset_error@ | @doubler.tt_sample_3.trim_error@ | @doubler.tt_sample_3.residual_i_deg@, @doubler.tt_sample_3.residual_q_deg@ | @doubler.tt_sample_3.cpu_s@ |
| 4    | @doubler.tt_sample_4.subharmonic_dbc@ | @doubler.tt_sample_4.offset_i@ | @doubler.tt_sample_4.offset_q@ | @doubler.tt_sample_4.trim@ | @doubler.tt_sample_4.offset_error@ | @doubler.tt_sample_4.trim_error@ | @doubler.tt_sample_4.residual_i_deg@, @doubler.tt_sample_4.residual_q_deg@ | @doubler.tt_sample_4.cpu_s@ |
| 5    | @doubler.tt_sample_5.subharmonic_dbc@ | @doubler.tt_sample_5.offset_i@ | @doubler.tt_sample_5.offset_q@ | @doubler.tt_sample_5.trim@ | @doubler.tt_sample_5.offset_error@ | @doubler.tt_sample_5.trim_error@ | @doubler.tt_sample_5.residual_i_deg@, @doubler.tt_sample_5.residual_q_deg@ | @doubler.tt_sample_5.cpu_s@ |

Every sample that misses the -35 dBc row is listed under the row subharmonic. A sample with
offset_error set ended a pass on a rail, because the offset DAC spans less than 4 sigma of the
path and comparator offsets (`doubler_offset_range` and `offset_calibration_range`). On the
first-cut doubler (commit f563d59, `signoff sim`, outside CI) seeds that calibrated without an
error bit left held-path residuals of at most 0.25 deg, yet the running doubler drifted to -30.6
and -26.4 dBc over about 10 ns, which the held configuration does not show
(doc/failures/doubler-subharmonic-after-calibration.md). A run without mismatch (`--samples 0`)
picked offset codes 32 and 32 and trim 13, which gave -69.9 dBc on that doubler.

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
time point with one run alone and more with eight runs side by side. The core holds 279
(`python3 ../shared/tools/mosfet_count.py` and the loop bench's `mosfets`). The following table
gives the wall time of every bench run of run D, as `.ci/run` prints it, with the time points
and milliseconds a point of its longest transistor run at tt.

| Bench    | Longest run, points and ms a point at tt | Wall time in run D, tt / slow / fast |
|----------|------------------------------------------|--------------------------------------|
| loop     | whole deck, @loop.tt.points@ points, @loop.tt.ms_per_point@ ms | @wall.loop.tt@ / @wall.loop.slow@ / @wall.loop.fast@ s |
| model    | block runs, lock time and noise          | @wall.model.tt@ / @wall.model.slow@ / @wall.model.fast@ s |
| loopgain | block runs alone                         | @wall.loopgain.tt@ s at tt |
| vco      | oscillator over every band               | @wall.vco.tt@ / @wall.vco.slow@ / @wall.vco.fast@ s |
| doubler  | a mismatch sample, @doubler.tt_sample_1.points@ points, @doubler.tt_sample_1.ms_per_point@ ms | @wall.doubler.samples@ s a sample at tt |
| pump     | lock run with real edges                 | @wall.pump.tt@ / @wall.pump.slow@ / @wall.pump.fast@ s |
| devices  | whole core in both modes                 | @wall.devices.tt@ / @wall.devices.slow@ / @wall.devices.fast@ s |
| output, outbuf, dutycmp | short decks               | @wall.short@ s each or less |
| logic    | no corner                                | @wall.logic@ s |

Run D took @ci.total@ s (@ci.minutes@ minutes) on 8 cores: @ci.setup@ s of set-up, build and
pytest, @ci.benches@ s of benches and @ci.faults@ s of planted faults. The loop bench makes at
every corner the settling run and the ten cycles of both modes, beside its whole deck, and no
other bench repeats them. The whole deck and its lock search run at full priority, every other
run at a lower one, and every bench's limit is at least twice its longest wall time seen in CI.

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
