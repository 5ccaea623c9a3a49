.. ------------------------------------------------------------------------------
.. design_review.rst    Findings of the plan reviews and their tests
.. ------------------------------------------------------------------------------

====================
Design review record
====================

1. Findings
===========

The plan was reviewed twice before circuits were drawn, by reading and hand calculation. Each
finding below is kept with its severity, the fix taken into the design and the test or run that
covers it. A status of *planned* names the part of the work that will carry the test; such a
test is not built yet and its row stands in ``signoff/pending``. The logic-bench cases named
below run the SystemVerilog logic in Icarus under cocotb around the edge-by-edge model
(``benches/logic.py``, model figures at the committed tt, slow and fast parameter sets).

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - R1
     - Band search counted the halved feedback clock, one count being 2.5 band steps, so the
       search ended outside the varactor's reach in up to half of all starts.
     - serious
     - FCOUNT counts the 1.25 GHz node (625 counts in 0.5 us), then a three-band neighbour check.
     - Logic-bench case ``band_sweep``: 244 to 256 MHz in 0.25 MHz steps with 20 counter
       start phases, final band error at most 0.6 step (worst 0.542 step, fast bank). In every
       search the picked band's lock voltage must stay inside the varactor range at the
       calibration temperature and after a swing to -40 and 125 C in the model (at least 77 mV
       to spare). The loop itself is not run to lock in each search (listed).
   * - R2
     - Lock declared on edge counts within a 19.5 MHz window, so an open loop 7 MHz off read
       locked.
     - serious
     - Lock judged by phase from the PFD's lock-sample flip-flops, read in every reference
       cycle through synchronisers on both edges of clk_cfg.
     - Logic-bench cases ``loop_open`` (3.6 MHz off, locked never rose in 30 us),
       ``vtune_clamped`` (locked fell in 0.39 us) and ``lock_flag_agrees`` (flag 1.04 us after
       the detector could first count, against 1.11 us). ``tests/test_cosim.py`` runs the
       detector alone in Icarus against the rule in reference cycles (256 clean set it, 4 dirty
       in 16 clear it, at every alignment with clk_cfg). The ``loop`` bench and the model
       bench's lock time judge lock by phase error, not by a flag.
   * - R3
     - Kvco budgeted over too narrow a vtune range, so f_c fell to 1.33 MHz after a
       temperature swing.
     - serious
     - Varactor slices with staggered bias cover residual, preset spread and drift.
     - ``vco`` bench prints Kvco at five tuning voltages (schematic, every corner). The model
       bench picks the band at -40 C, ramps the model to 125 C and back (and the reverse), and
       prints ``bw_min_mhz``, ``bw_max_mhz`` and ``pm_min_deg`` over every vtune reached, at
       every corner (rows ``bandwidth_min``, ``bandwidth_max``, ``phase_margin``).
   * - R4
     - Bandwidth undefined, and the open-loop and closed-loop figures fell either side of the
       row.
     - serious
     - The rows use the open-loop unity-gain frequency.
     - ``tests/test_model.py``: an analytic type-II loop with a known crossover and -3 dB
       point, and a swapped definition that the test must catch. The model bench prints
       ``f3db_mhz`` beside the bandwidth.
   * - R5
     - XOR output reached the 1.2 V comparator at 1.43 V, and 10 GHz ripple beat with the
       comparator clock.
     - serious
     - Second-order RC average level-shifted to about 0.6 V. The 3:1 input mux was dropped
       once each path came to be calibrated through the XOR (G4).
     - ``dutycmp`` bench: project rows ``dutycmp_device_voltage`` (at most 1.32 V) and
       ``dutycmp_decision`` (one trim code either side, both swap states), every corner.
   * - R6
     - A stopped reference froze the logic with locked high while vtune ran to a rail.
     - serious
     - Watchdog in the feedback domain clears locked, sets ref_lost and engages the preset.
     - Logic-bench case ``reference_stopped`` (locked fell in 73 ns, ref_lost set, relock in
       11.4 us) and the Icarus reset test, which resets with no reference running and checks
       every output bit (row ``logic_reset``).
   * - R7
     - Off bank switches biased at vdd saw 1.32 to 1.42 V.
     - serious
     - Off switches biased near 0.6 V through rppd.
     - ``vco`` bench prints ``vmax_lv`` (Q of 10 and 12, codes 0, 15, 31, vtune at both
       rails); project row ``vco_device_voltage`` holds it at 1.32 V at every corner.
   * - R8
     - The mux's off input carried full 5 GHz and leaked -31 to -41 dBc into the output.
     - serious
     - Separate bypass stage, tail off and inputs shunted in doubled mode; neutralised mux.
     - ``outbuf`` bench: project row ``outbuf_leakage`` at most -55 dBc, every corner.
   * - R9
     - Random offsets of the limiter pairs gave -29 dBc at 1 sigma in both paths.
     - serious
     - Unit-instance limiter pairs with an offset DAC each, calibrated by the comparator.
     - Doubler bench at 5 seeds (row ``subharmonic``), met on the schematic doubler (run K).
       *Planned* on the extracted doubler, which is drawn but not yet in the loop's benches
       (``layout_doubler``).
       ``tests/test_measure.py`` checks the root-sum-of-squares subharmonic of the XOR with
       set offsets on both inputs, and ``tests/test_cosim.py`` the doubler model's.
   * - R10
     - The whole transistor loop and the trim search overran CI's time.
     - serious
     - Per-bench CPU budget, loop started at its lock voltage, one calibration decision per
       run.
     - The vco, doubler, loop and model benches print ``ms_per_point``, the loop bench
       also its MOSFET count and time points, and the README records them; CI prints each
       bench's wall time. See G1 for the whole transistor loop. The model bench takes about
       37 CPU-minutes a corner against the 15 of the plan (listed).
   * - M1
     - ready stayed high during recalibration after a mode change.
     - minor
     - ready drops during any recalibration.
     - Logic-bench case ``mode_change``: ready dropped, returned in 5.8 us, locked held.
   * - M2
     - The flow was timed at 125 MHz, not 128 MHz.
     - minor
     - Flow timed at 128 MHz.
     - *Planned* with the flow.
   * - M3
     - Edge counts between reference edges read 19 or 21.
     - minor
     - ``count`` counts oscillator cycles in each feedback period.
     - ``loop`` bench's ten transistor cycles, row ``count``; ``cycle_counts`` is tested in
       pytest.
   * - M4
     - A 5-bit trim at 0.6 deg spans 18.6 deg, not +-10 deg.
     - minor
     - Trim spans +-9 deg in 0.6 deg steps.
     - Doubler block bench prints the phase at codes 0, 16 and 31.
   * - M5
     - 50 steps a cycle read the oscillator 0.13% low.
     - minor
     - 100 steps a cycle in the range rows.
     - ``vco`` bench uses 100 steps a cycle.
   * - M6
     - The output stage at 5 mA gave only 100 mV per side.
     - minor
     - At least 300 mV peak differential, outbuf at 6 mA.
     - ``output`` bench drives outbuf from the doubler as in the core and prints
       ``swing_10g_mv``, held at 300 mV by the project row ``output_swing``.

2. Second review
================

A second reading of the plan found the cases below. They are kept with their outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - S1
     - A feedback clock that leads by more than 0.5 ns, or runs 3% fast, is never sampled
       dirty by the reference-edge sample, so locked stays high at the wrong frequency.
     - serious
     - The PFD has a second sample flip-flop, clocked about 0.5 ns after each feedback edge.
       The logic counts a cycle dirty if either sample is high.
     - PFD block bench (``benches/blocks/pfd.sp``) reads ``dirty_fb`` for feedback 0.3 ns and
       1 ns early at tt, slow and fast. Logic-bench case ``feedback_fast``: a reference step
       from 251.5 to 244 MHz leaves the feedback 3% fast; lock dropped and the sequence
       recovered in 10.7 us.
   * - S2
     - The offset calibration cannot see the XOR's own input offsets, because the XOR's
       average does not move while the other input toggles.
     - serious
     - The doubler has ``hold_i`` and ``hold_q``, which hold one limiter static, at the
       polarity that the held path's top offset bit selects, so that each path is calibrated
       from the XOR output with the XOR's offset included.
     - Doubler block bench: the held level reverses with the polarity bit at tt, slow and fast.
       The logic runs each offset calibration at both polarities and keeps the mean
       (logic-bench case ``offsets_seeded``: -56 dBc from the residuals). The doubler bench
       with the calibration searches is *planned* with the drawn doubler.
   * - S3
     - The 8-code pass-difference rule rejects comparator offsets above 2 mV that the two
       passes cancel, and two offset codes in one 8-bit register leave too little range.
     - serious
     - Offset DAC of 6 bits a path, range sized for 4 sigma of comparator and limiter offset.
       Each offset code gets its own register, and the pass rule follows the DAC range.
     - The doubler block bench prints the DAC step and range. With 8-bit codes (runs
       dac-8bit-1, schematic) a step is 0.098 and 0.097 deg and the range +-39.1 mV (I) and
       +-29.0 mV (Q) at the limiter input at tt, and at least +-27.2 mV at every corner. Each
       offset code has its own 8-bit register (0x3, 0x6). The pass-difference limit is 230
       codes, 4 sigma of each part of the offset after the XOR added with one sign at the fast
       step (``doc/logic.rst`` section 8), and the logic-bench case ``offsets_4sigma`` covers
       it. *Met* on the schematic.

3. Review of the first loop
===========================

The first transistor loop was reviewed once built, from its netlists, the waveforms of the
ten-cycle bench at tt and three short single-block runs. The findings below are kept with their
outcome.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - F1
     - The tuning node carries about 5 pF of varactor, but the filter assumed 0.3 pF, so the
       loop crossed at 1.4 to 1.7 MHz with 42 to 45 deg of margin.
     - serious
     - Filter redesigned against the measured tuning-node admittance. With 200 uA no passive
       filter reaches 60 deg at 2 MHz, so the pump runs at 600 uA (R1 2.98 kohm, C1 128.7 pF,
       C2 1.33 pF, R3 895 ohm, C3 0.65 pF). The varactor gates lagged vtune by 6 to 12 deg at
       2 MHz through their bias-tap ladder, which cost 9 to 11 deg; the ladder is now stiffer and
       the lag at most 1.8 deg.
     - ``benches/blocks/lpf.sp`` loads vtune with the vco netlist and ``benches/lpf_loop.py``
       prints fc 1.57 to 2.44 MHz and at least 58.2 deg over Kvco +-15% at tt, slow and fast
       (schematic, linear loop). The model bench takes the tuning-node admittance from an AC
       run of the vco at each corner and prints bandwidth and margin over every tuning voltage
       reached (rows ``bandwidth_min``, ``bandwidth_max``, ``phase_margin``).
   * - F2
     - Releasing the pump's preset switched the source mirror's gate and drew about 170 mV out
       of the filter, the same in every run, which decided the ten-cycle sign check.
     - serious
     - The pump's source and sink run through preset, steered into the dummy, and preset
       drives one switch between out and vpreset. The PFD has its own reset input.
     - ``pump`` bench: project rows ``pump_release_step`` (at most 5 mV; 0.5 to 3.0 mV) and
       ``pump_sign``, with the planted fault of swapped pump inputs aimed at the latter.
       The loop bench's ten cycles release the preset 32 ns before the first counted edge with
       the reference running, and judge the sign from vtune against a run with no preset
       error, in both modes; the row ``correction_sign`` is met at tt, slow and fast.
   * - F3
     - Bias start-up devices of sg13_lv sat across vcc, up to 1.575 V at fast.
     - serious
     - The bias cell runs from vdd; vcc feeds only a resistor.
     - ``devices`` bench: peak voltage across any two terminals of every sg13_lv device of
       bias, vcobuf, div2, cml2cmos, doubler, bypass and outbuf in the whole core, coil Q of
       12, both modes, with a project row for each cell at 1.32 V at every corner.
   * - F4
     - The bypass input shunt loaded the doubler's buffer, which gave the doubler 182 mV
       instead of 341 mV of drive.
     - serious
     - The bypass input is isolated from the doubler's drive.
     - Doubler block bench driven from the vcobuf with the bypass attached
       (``benches/blocks/doubler.sp``), printing the 10 GHz swing and the DAC step in degrees.
       The ``doubler`` bench of ``signoff/doubler.toml`` drives the extracted doubler from the
       vcobuf with the bypass attached into the outbuf at every corner and prints the swing
       (run N, 276.06, 155.12 and 348.10 mV at tt, slow and fast, *open* as
       ``doubler:spec:swing``); it does not print the DAC step (listed as ``doubler_dac_step``), which the block bench gives on
       the schematic only.

The minor findings of that review are handled as follows. Each bench now finds its own band and
starts the filter at its own corner's voltage. The cp block bench feeds iref_cp from a resistor
and releases the preset with the pump running. The output bench drives outbuf from the
doubler (row ``output_swing``). The PFD has a reset input, and its lock samples are set when
their ramps time out, about 0.3 ns after each edge at tt, just after its 0.18 to 0.2 ns minimum
pulse. The logic captures them on the reference's falling edge (H1), and since section 7 the
PFD latches each sample until its cycle is decided.

4. Review of the changed plan
=============================

The plan as changed after the first loop's review was read once more with a linear model of the
loop. Its findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - G1
     - The whole transistor deck at three corners, with the model part first, could not fit
       CI's 120 minutes.
     - serious
     - The core holds at most 300 MOSFETs, the whole deck runs at tt within 180,000 points and
       starts from its operating point at full supply, and slow and fast take the settling run
       and ten transistor cycles.
     - ``loop`` bench prints its run, MOSFET count, points, CPU seconds and ms a point, and
       ``.ci/run`` prints every bench's wall time. The core holds 279 MOSFETs, and the whole
       deck at tt locked in every complete clean-clone ``.ci/run`` recorded in the README. The
       whole deck stops 220 cycles after the step (144,907 points in run C). Run C took 105
       minutes with two whole-deck runs outside CI beside it at the lowest priority; the
       workplace's CI ran the previous commit in 5,555 s. See H8 for the present arrangement
       and its time.
   * - G2
     - Band steps of 28 to 33 MHz leave 2.95 steps of varactor range, and a 0.5 us count in the
       neighbour check can leave 0.85 step.
     - serious
     - Neighbour check counted over 2 us; range stated in band steps at both band ends.
     - ``vco`` bench prints the drift from -40 to 125 C and the range in band steps. The
       logic counts the neighbour check over 256 logic clocks (2 us); logic-bench case
       ``band_sweep`` (see R1).
   * - G3
     - The loop deck's 5 ps step reads the oscillator 10 MHz slow, so a start at the model's
       lock voltage is a frequency error.
     - serious
     - Band and lock voltage of every transistor deck come from oscillator runs at the deck's
       own 6.25 ps step, at that corner.
     - ``loop`` bench prints ``f_start_ghz`` (the oscillator over 20 ns before the first
       reference edge) beside ``f_target_ghz``: 5.00033 against 5.00000 GHz at tt.
   * - G4
     - The swap sits after the level shift, so the level shift's offset stays.
     - serious
     - Each path is calibrated through the XOR with the other held static at each polarity.
     - Doubler bench at 5 seeds, *planned* with the drawn doubler. The logic's two-polarity
       search and mean are in the logic bench (see S2), and ``tests/test_cosim.py`` checks
       that the mean cancels a set offset after the XOR.
   * - G5
     - The status register needed 9 bits, and the offset codes had no override.
     - serious
     - Sequencer state at 0x7, offset_override in ctrl.
     - Logic-bench case ``registers``: every register read after reset and in each state.

5. Review of the built loop
===========================

The built loop, logic and model were reviewed once more, from the netlists, the logic, the model
and four short single-block runs. Its findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - H1
     - Each PFD lock sample is cleared by its own next edge and set again only when its ramp
       times out. With the reference 1 ns early, ``dirty_ref`` read clean from 89 to 420 ps
       after the edge at tt. The logic's synchronisers sampled it one clock-to-Q after the
       reference edge, inside that span, so ``locked`` would rise with the loop open. Zero-delay
       RTL, the cosim's held samples and the pfd bench's hold check all hid it.
     - serious
     - The lock detector captures the samples on the falling edge of the reference, half a
       period from either edge. The model's lock windows come from the ramp's time-out, one
       for a reference lead and one for a feedback lead.
     - The pfd bench prints each sample's clear and set after its own edge at tt, slow and fast
       (63 to 140 ps and 284 to 648 ps). The cosim drives that waveform with the extremes of
       the three corners and delays the logic's reference by a clock-to-Q of 0.1 to 0.5 ns.
       Logic-bench cases ``loop_open`` (0.5 ns) and ``vtune_clamped`` (0.1 ns) pass, with all
       17 cases. The earlier capture fails ``loop_open``, ``vtune_clamped`` and
       ``lock_flag_agrees`` under that cosim (``doc/failures/logic-lock-sample-cleared.md``).
       A feedback lead of about half a period with the feedback faster still read clean; the
       logic-bench case ``loop_open_above`` (loop open, oscillator 1.3 MHz above its target)
       set ``locked`` 9.98 us after the preset's release. The PFD now latches each sample and
       changes it only when its cycle is decided (merge 715c51c,
       ``doc/failures/pfd-lock-sample-latch.md``); the pfd bench prints the latched sample's
       valid window at every corner, the cosim drives that waveform, and all 18 cases of the
       logic bench pass with ``loop_open_above`` among them (runs J and K, model). *Met*.
   * - H2
     - At vtune 0.198 V, which the model reaches after calibrating at -40 C and swinging to
       125 C, the pump's DN was 8.7% short of UP at tt and 19% at 0.15 V, with the dummy
       buffer's tail off, while the model held both currents constant.
     - serious
     - The sink has no cascode. A replica of one unit, held at the output by an amplifier, sets
       the sink, and the dummy buffer has a PMOS input pair. The model scales the pump gains by
       the static UP and DN currents measured from 0.1 to 0.8 V at the corner.
     - ``pump`` bench: project row ``pump_match`` (at most 3%), 2.04, 1.30 and 0.67% over
       0.15 to 0.65 V at tt, 0.20 to 0.60 V at slow and 0.15 to 0.60 V at fast
       (``doc/failures/cp-sink-low-vtune.md``). *Met*.
   * - H3
     - The greatest bandwidth at slow was 2.474 MHz against the 2.5 MHz row, and the model's
       cubic tuning curve smoothed the varactor slices' ripple, so the local slope and the
       bandwidth could pass the row.
     - serious
     - The model's tuning curve is a spline through 21 oscillator runs of the lock band 35 mV
       apart, and the filter is centred (R1 2.54 kohm, C1 142.3 pF).
     - ``model`` bench at every corner (rows ``bandwidth_min``,
       ``bandwidth_max``, ``phase_margin``). The rows are met, but with about 3% to spare,
       not 10%, because the ripple spreads the bandwidth by 1.56 to 1 and no passive filter
       narrows it below 1.47 to 1 (``doc/failures/lpf-bandwidth-ripple-margin.md``). *Open*
       as ``loop_bandwidth_margin``.
   * - H4
     - The step comparison had a figure at tt only, because slow and fast ran no whole deck.
     - serious
     - At slow and fast the loop bench runs the whole deck for the first 80 reference cycles
       after the step, beside the settling run, and compares the model over those cycles,
       each response about its mean over the last 20.
     - ``loop`` bench prints ``step_error_pct`` with ``step_cycles`` and
       ``step_window_cycles`` at every corner (row ``model_vs_transistors``). Run G read
       16.11, 4.39 and 20.07 % at tt, slow and fast, because the model started with no
       frequency error while the deck started a few mV off its settled vtune. The model now
       starts at the deck's tuning offset: 7.08, 5.61 and 3.46 % from run G's waveforms
       (``doc/failures/step-comparison-tuning-offset.md``). Run H read 6.53, 5.61 and 3.04 %.
       *Met*.
   * - H5
     - The model settled at -11.7 ps at tt where the whole deck settled at -27.9 ps.
     - minor
     - The model's pump and PFD figures are taken on the MMD's own feedback edge, whose slower
       rise makes UP 5 ps longer than DN where a kit inverter made DN 19 ps longer.
     - The loop bench prints both settled errors. Run G's whole deck at tt settled at
       -19.09 ps and the model at -23.03 ps, or -21.44 ps when started at the deck's tuning
       offset (``doc/failures/model-step-static-offset.md``). Run H: -19.68 and -21.84 ps at
       tt; ``make lock-corners`` (commit fabdb47): -37.42 and -37.75 ps at slow, 3.86 and
       3.64 ps at fast. *Met*.
   * - H6
     - The oscillator's thinnest margins lie at corner crossings: start-up at slow models and
       -40 C, and the varactor's reach at fast models, 125 C and vdd 1.14 V.
     - serious
     - The range at slow models and -40 C was -0.08 band steps, so the lower four varactor
       taps were raised by 60 mV. Start-up there reads 3.21.
     - ``vco`` bench at the two crossings: rows ``vco_range_cold_slow``,
       ``vco_startup_cold_slow`` and ``vco_range_hot_fast``, and ``vco_range`` at every corner
       (``doc/failures/vco-range-cold-slow.md``). *Met*. ``make lock-corners`` (commit
       fabdb47, alone on the machine but for four shorter runs at lower priority) locked the
       whole deck at slow and fast within 220 cycles, drift 1.28 and 0.77 ps, the fast figures
       read again after a start-up count was mended
       (``doc/failures/loop-whole-deck-startup-count.md``).
   * - H7
     - numpy's OpenBLAS started a spinning thread per core, so one pytest process took 36
       CPU-minutes beside a running CI.
     - minor
     - The package, the Makefile and ``.ci/run`` pin OpenBLAS and OpenMP to one thread.
     - ``make test`` and every sign-off bench run with one BLAS thread. *Met*.
   * - H8
     - The cycles and model benches repeated the loop bench's settling run and ten cycles, and
       the pump bench at fast timed out on a busy machine.
     - serious
     - The loop bench makes the settling run and the ten cycles of both modes at every corner,
       beside its whole deck, the cycles bench is gone and the model bench has no settling
       run. Every bench's limit is at least twice its longest wall time seen in CI.
     - ``.ci/run`` prints every bench's wall time, recorded in the README. Every ngspice
       process now holds one of as many simulator slots as the machine has cores, taken by
       class, by the slots that its bench holds and by arrival, and the model bench takes the
       loop bench's block runs (``doc/failures/ci-simulator-slots.md``). Run G ended in
       5,969 s, with the model bench still repeating the block runs. *Open* until a whole run
       of the present commit shows the time.

The minor findings on the lock window are handled with H1. The model's windows are now 125 and
97 ps at tt (reference and feedback lead), 215 and 175 ps at slow and 98 and 77 ps at fast, from
the model bench's phase runs, and the sample timing is given once, in doc/logic.rst, section 6.

6. Review of the changed doubler plan
=====================================

The doubler was redesigned for swing, with the XOR's inputs swapped (the Q limiter drives the
HBT quad, the I limiter the MOS lower pair through a bypassed divider). The changed plan
(``doc/doubler_plan.rst``) was reviewed once, against the specification alone, by hand
calculation and five short kit runs of single devices. Its findings are kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - D1
     - The bypassed divider gives the lower pair 0.44 V differential at 5 GHz and 0.37 V when
       held. At ss and 125 C a 60/0.13 um pair over a 2 mA tail steers 87% of its tail at
       0.43 V and needs 0.79 V for 95%. At ff and 125 C the on device sits in triode under the
       quad's emitters. A gate centre fixed at 0.78 of vcc cannot serve ss at -40 C (tail at
       0.2 V) and both hot cases, which is why the swing misses at slow.
     - serious
     - Move the lower pair's operating point (wider pair or lower current density, or a gate
       centre set from a tail replica) rather than add limiter swing.
     - Doubler block benches at tt, slow and fast (run hold-2, schematic, commit 7c80ec0):
       0.341, 0.225 and 0.394 V into the outbuf input; 0.287 V at fast models, 125 C and
       1.425 V before the 8-bit offset DACs. *Open* as ``doubler_swing``.
   * - D2
     - Neither a 6-bit nor a 7-bit offset code covers 19 mV on the Q path. The Q step is 0.281,
       0.316 and 0.253 mV (tt, slow, fast), so 7 bits span +-18.0, +-20.2 and +-16.2 mV, and
       holding 0.15 deg at slow leaves +-17.0 mV at fast. With the present +-8.1 mV at fast,
       any Q offset above 10.4 mV leaves more than the 2.3 mV that -35 dBc allows.
     - serious
     - An 8-bit code, or a DAC step that tracks the limiter's input amplitude, decided before
       the logic's ports are changed.
     - Doubler block bench prints step and range at every corner. With 8-bit codes and
       injection of 84.0 um (I) and 25.3 um (Q) of rppd (runs dac-8bit-1, schematic) the
       largest step is 0.098/0.097 deg (I/Q) at tt, 0.107/0.111 at slow and 0.097/0.089 at
       fast, and the range +-39.1/+-29.0, +-34.2/+-31.9 and +-43.7/+-27.2 mV. With the injection
       returned from vcc and shortened to 70.5 and 12.1 um (run hold-2, commit 7c80ec0) the
       largest step is 0.113/0.104, 0.116/0.120 and 0.116/0.095 deg and the range
       +-40.1/+-29.8, +-35.5/+-33.4 and +-44.2/+-27.5 mV. *Met* on the schematic. A 7-bit code
       (runs dac-7bit-2) left Q at +-17.5 mV at fast.
   * - D3
     - The only subharmonic figure of the plan is at mid codes without mismatch, while the row
       is judged after calibration with fixed-seed mismatch.
     - serious
     - The doubler bench runs the logic's calibrations with fixed-seed mismatch and reports the
       subharmonic at the picked codes.
     - ``doubler`` bench (row ``subharmonic``, 5 samples at tt, schematic doubler). *Open*:
       the row is missed (``signoff/pending``).
   * - D4
     - The trim spans 17.2 deg at tt and 13.8 deg at slow against +-9 deg, and its step is
       0.606 deg at fast. The XOR's zero was not run at the crossings or with mismatch.
     - minor
     - Widen the trim bank, or state the shortfall, and run the zero at the crossings and with
       mismatch.
     - ``doubler_trim.sp`` at tt, slow and fast (zero at codes 10.48, 16.54 and 11.62, 8.98 with
       slow models at -40 C and 12.30 with fast models at 125 C), and
       ``doubler_quadrature.sp`` with 25 seeds of the kit's rppd and cap_cmim mismatch (0.255 to
       0.267 deg a sigma): the zero plus and minus 4 sigma stays inside codes 8 to 23 except with
       slow models at -40 C (code 7.24). *Open* as ``doubler_trim_range``.
   * - D5
     - When a limiter output steps up (power-down or release from a hold), the lower pair's gate
       overshoots to about 1.305 V for 2 ns at 1.575 V, 15 mV under the 1.32 V rule, and no run
       covers that step at 125 C. The run found the lower pair's gates at 1.248 V at most, but
       the limiter hold switches (XM27, XM30) at 1.365 to 1.625 V: their drains float while the
       hold pair carries no current, and the hold edge kicks them.
     - serious
     - A 100 kohm rppd bleed from each hold pair's emitter node to ground, and a balance pair
       that draws the same current from the other limiter load, so that the top code bit, which
       sets the hold polarity, adds no step at code 128 (commit 7c80ec0).
     - ``benches/blocks/doubler_step.sp`` (mode change, hold, polarity change while held and
       release of each limiter) at tt, fast, and fast and slow models at 125 C and slow models
       at -40 C, all at 1.575 V (run hold-2, schematic, commit 7c80ec0): at most 1.313 V (XM2 at the
       mode change), hold switches at most 1.272 V, against 1.365 to 1.625 V before. *Met* on
       the schematic (``doc/failures/doubler-hold-switch-kick.md``).
   * - D6
     - At 1.425 V and -40 C the follower's emitter sits at most 0.47 V, while a limiter that
       keeps 0.2 V on its tail needs its base at 1.16 V or more, and the plan names no re-bias
       of the limiter inputs or their tail voltages.
     - minor
     - The limiter inputs are re-biased at lim_bias after the followers' 3 pF coupling. Each
       hold pair has two unit devices a side, and the offset DACs' mid-code injection is
       returned from vcc by rppd into each injected node (47.8 um for I, 22.1 um for Q), with
       the injection resistors shortened to 70.5 and 12.1 um for the same step and range
       (commit 7c80ec0).
     - ``benches/blocks/doubler_headroom.sp`` at 1.425 V with slow models at -40 C and at 125 C
       and fast models at 125 C (run hold-2, schematic, commit 7c80ec0): every tail at least
       0.203 V (XOR, Q held, slow-cold), the limiter tails at least 0.261 V (I) and 0.269 V (Q)
       at mid codes and 0.221 and 0.228 V held. Before, at slow-cold, they kept 0.163 and
       0.154 V at mid codes and 0.112 V held. *Met* on the schematic
       (``doc/failures/doubler-hold-tail-cold.md``).
   * - D7
     - Each decision of the doubler bench started from an operating point, where the vcobuf's
       balanced pair puts out its own offset amplified, about 15 mV from its running mean. The
       step reached the I limiter through the input couplings and decayed over about 5 ns, so
       decisions read 1.2 to 2.0 ns after the start took the I path 6 to 9 deg from its running
       null (run G, -29.2 to -15.9 dBc).
     - serious
     - Each operating point holds the vcobuf's outputs, the followers' bases and their emitters
       at the settled doubler's levels, taken once a sample from a 16 ns run, and the
       followers' hold is split by a secant until the limiter input's differential in the
       decision's window matches the settled one (``start_error_mv``).
     - Doubler bench at 5 seeds (run H, a clean-clone ``.ci/run`` of commit 37fe4fb, tt,
       schematic): -69.05, -38.12, -40.72, -35.07 and -34.07 dBc. Sample 5 misses the row by 0.93 dB with the I path 0.46 deg from
       its held null, listed (``doc/failures/doubler-held-calibration-gap.md``).

The reviewer found the current sound (7.1 mA by the plan's table against 7.21 mA measured), the
divider ratio and the DAC arithmetic consistent, and the hold states of the right sign at both
polarities. An I-Q phase error gives no 5 GHz component, so the trim and the offset calibration
do not interact.

7. Review of the calibrated doubler
===================================

The redesigned doubler, its calibration bench and the lock capture were reviewed once more, by
reading the netlists, benches, logic and failure notes and by operating points of the doubler
netlist at tt, slow, slow_cold and fast with both paths held at each polarity. Its findings are
kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - J1
     - At slow the hold at polarity 1 was weak. The base current through the 26.7 kohm
       Thevenin of the hold-polarity divider pulled ``hold_pol_i`` down to 44 mV above
       ``lim_bias``, so the held I limiter gave 0.197 V against 0.442 V at polarity 0, and the
       mean of the two offset passes kept 14 to 31% of the offset after the XOR.
     - serious
     - The n-side bases of each hold pair and balance pair moved from ``lim_bias`` to a copy of
       the hold-polarity divider returned to the top offset bit inverted inside the cell, so
       that the two sides swap exactly between the polarities (commit ea1805f,
       ``doc/failures/doubler-hold-asymmetry.md``).
     - ``doubler_hold`` bench, project rows ``hold_ratio_i`` and ``hold_ratio_q`` (0.9 to 1.1)
       at tt, slow and fast and at the crossings slow_cold and fast_hot_low. Run hold-sym
       (schematic, commit c140007) gave 0.9983 to 1.0000 everywhere, against 0.624 (I) and
       0.790 (Q) at slow before. *Met* on the schematic. The subharmonic at slow and fast is
       J3's test.
   * - J2
     - The locked swing row of the drawn doubler (250 mV at every corner) already fails on the
       schematic at slow (0.225 V), and the pending list compared the swing only with the
       plan's 0.30 V.
     - serious
     - The pending item ``doubler_swing`` names the locked row and its 25 mV shortfall. Its
       recorded attempts (``doc/failures/doubler-swing-loss.md``) keep it pending until the
       specification is built. The symmetric hold leaves the swing unchanged (0.341, 0.225 and
       0.394 V at tt, slow and fast, run hold-sym).
     - ``doubler`` configuration of kind analog at every corner, with the drawn doubler.
       *Open*: run N (``signoff run signoff/doubler.toml``, commit 871520c, extracted) gave
       276.06, 155.12 and 348.10 mV at tt, slow and fast (K1).
   * - J3
     - Each decision of the doubler bench read the XOR mean 1.2 to 2.0 ns after an operating
       point, while the doubler's couplings, DAC filter and bias settle over 10 to 16 ns. Run
       H's held residuals predicted -41.8 dBc at sample 5 where the FFT from 16 ns read
       -34.07 dBc, about 1 deg of duty error that the decisions never saw, and the row was
       sampled at tt alone.
     - serious
     - Every reading is taken from a settled doubler: the XOR mean at three or more codes about
       each path's null at each polarity and at a few trim codes, read 48 ns (Q), 34 ns (I)
       and 30 ns (trim) after an operating point at the reading's codes, with one reading a
       corner carried on to 60 ns to show it within 0.03 deg of its final state. The logic's
       searches (``windoubler/calibration.py``) decide on lines through those readings with the
       comparator's own offset from its transistor runs in the same sample, and the picked codes
       run on transistors for the FFT (``benches/doubler.py``,
       ``doc/failures/doubler-bench-early-decisions.md``). Beside each sample's FFT the bench
       prints both paths' settled residuals and the subharmonic that they predict
       (``doc/failures/doubler-bench-subharmonic-prediction.md``). The ngspice session of the
       bench stops at the first failure message (``tests/test_session.py``).
     - ``doubler`` bench in ``signoff/pll.toml``: rows ``subharmonic`` and
       ``subharmonic_stretch`` at 5 samples at tt and ``subharmonic_corners`` at 3 samples at
       each of slow and fast. Run K (clean-clone ``.ci/run`` of commit e790f6b, schematic,
       subharmonic read before 60 ns of the run at the picked codes) read -61.44 to -42.47 dBc
       at tt, -52.40 to -41.35 dBc at slow and -55.42 to -40.54 dBc at fast, every settling
       check within 0.03 deg of its 60 ns state, 450 to 555 CPU-s a sample. *Met* on the schematic; the stretch row at -45 dBc is missed at tt samples 2
       and 5; the I path's residual at sample 2 (0.45 to 0.57 deg) and the bench's CPU
       stay listed (``doubler_calibration_residual``, ``doubler_bench_cpu``).

The minor findings of that review are handled as follows. The loading of ``lim_bias`` by the
hold went with J1's fix, because the n-side bases no longer hang on it. The logic bench holds
the oscillator-above-target case ``loop_open_above``, and the PFD's latch closes
``pfd_lock_sample_latch`` and ``lock_sample_fb_phase`` (H1). The doubler bench's wait for input
after an unreadable netlist is gone (J3). The README gives the loop bench's own ``mosfets``
count instead of a counting script outside the project.

8. Drawn doubler
================

The doubler was drawn in Magic from one script (``layout/doubler.tcl`` and its sections), with
the p and n halves and the I and Q limiters mirror images. The extractions of runs M and N were
read against the schematic's estimated wire loads and the doubler's node amplitudes. The finding is
kept below.

.. list-table::
   :header-rows: 1
   :widths: 6 34 8 26 26

   * - ID
     - Failing case
     - Severity
     - Fix
     - Test or run, status
   * - K1
     - The drawn wiring is several times the schematic's estimates on the doubler's
       high-frequency nodes. The first drawing (run M, commit f9c097a) put 45 to 48 fF on each
       phase node against 5 fF, 64 fF on each split node against 5 fF and 24 fF on each XOR
       gate against 5 fF, and gave 242.85 mV at tt and 127.19 mV at slow against the 250 mV
       row; with it the IP's output fell to 222.8 mV at slow against the met 300 mV of
       ``output_swing``.
     - serious
     - The wiring was thinned in every section (run N, commit 871520c: 34 to 40 fF on each
       phase node, 59 fF on each split node, 16 fF on each XOR gate; 276.06, 155.12 and
       348.10 mV). Still to do: the network, the limiters and the XOR sized for the drawn
       loads and the quadrature recentred before the layout key goes into
       ``signoff/pll.toml`` (``doc/failures/doubler-layout-wire-loads.md``). Driven as in the
       core, the extracted doubler fails the subharmonic row at slow at any code, and its
       quadrature zero lies outside the trim range at every corner.
     - ``doubler`` bench of ``signoff/doubler.toml`` (row ``swing``) and the ``output`` bench
       with the extracted doubler (253.5 mV at slow with run N's layout). *Open* as
       ``doubler:spec:swing`` and ``layout_doubler``.
