.. ------------------------------------------------------------------------------
.. doubler_plan.rst    Changed plan of the doubler
.. ------------------------------------------------------------------------------

=======================
Doubler, changed plan
=======================

1. Design
=========

The doubler takes the 5 GHz output of its vcobuf and gives 10 GHz to the output mux. Each input
side is AC-coupled to an npn13G2 emitter follower, which drives an RC-CR network of rppd and
cap_cmim with a 5-bit switched-capacitor trim, as in the first cut. A limiter in each phase
squares the network's output, and a CML XOR of an HBT quad over an sg13_lv lower pair
multiplies the two phases. Each limiter has unit-instance input pairs, an offset DAC and a hold
pair that holds its output static at either polarity for the offset calibration. The cell is
powered down in bypass.

Two things change against the architecture's doubler row. The XOR's inputs are swapped, so the
Q limiter drives the HBT quad and the I limiter drives the MOS lower pair. The lower pair is
driven through a bypassed divider instead of a compensated one, and the I limiter has the larger
swing. The reasons are in the failure note on the doubler's swing loss: the compensated divider
passed only 0.68 of the Q limiter's swing to the gates, and the MOS pair at ss and 125 °C needs
about 0.6 V differential to steer its whole tail.

The stages and their currents at tt are listed in the following table.

===================  ============================================================  ==========
Stage                Devices and values                                            vcc, tt
===================  ============================================================  ==========
input followers      npn13G2 Nx=4 each side, 1 pF coupling, 10 kΩ base bias        2 x 1.0 mA
RC-CR network, trim  as in the first cut, I bank on the code, Q on its complement  none
I limiter            2 Nx=1 a side, 300 Ω loads, 0.48 V swing                      1.6 mA
Q limiter            2 Nx=1 a side, 300 Ω loads, 0.36 V swing                      1.2 mA
lower-pair drive     2.4 kΩ with 1 pF across, over 8.5 kΩ to ground, a side        0.2 mA
quad drive           0.98 kΩ in series with each quad base                         none
XOR                  quad of Nx=1 over a 60 µm lower pair, 200 Ω loads             2.0 mA
limiter bias, DACs   as in the first cut                                           0.1 mA
===================  ============================================================  ==========

The divider passes DC and a held limiter level at 0.78, which puts the gates at about 0.90 V at
slow and 1.02 V at fast, and the edge at 0.93. With the doubler off, the gates rest at 0.78 of
vcc, which is 1.23 V at most. The series 0.98 kΩ delays the quad so that the XOR's averaged
output crosses zero near mid trim. The MOS lower pair switches later than the quad, so the
XOR's zero falls where the quad leads the gates by about 80°, not 90°.

2. Budgets
==========

The budgets that the change touches are these.

- **Current.** The doubler draws 7.2 mA from vcc at tt against the 3.5 mA of the
  architecture's row, which keeps the power row met with at least 1 mW to spare only if the
  doubler stays at or below 7.6 mA at tt. The whole core then takes about 32.9 mW against
  34.5 mW.
- **Headroom.** Every CML stage stays one HBT pair over a MOS tail. The XOR tail must keep at
  least 0.2 V at 1.425 V both at 125 °C, where the gates sit lowest, and at -40 °C, where the
  lower pair needs the most gate voltage.
- **Device voltages.** The lower-pair gates reach about 1.2 V at fast in doubled mode and
  1.23 V in bypass, against the 1.32 V rule.
- **Trim.** The XOR's zero must fall within codes 8 to 23 at every corner.
- **Offset DAC.** The step must be 0.15° or finer and the range 4 sigma of limiter and
  comparator offset (19 mV at the limiter input) at every corner. The limiters' inputs carry
  0.13 V (Q) to 0.18 V (I) peak at tt at the vcobuf's drive. The Q step in degrees spreads by
  about 1.25 from fast to slow, because the Q crossing is steeper at fast, and a ladder of rppd
  scales alike at every corner. A 7-bit code at 0.15° a step at slow therefore spans only about
  ±17 mV on the Q path at fast. Each DAC is an 8-bit R-2R ladder of rppd, driven by its code
  bits at vdd and set against a vdd/2 divider of the same resistance, and the difference
  reaches the limiter's input bias through a pair of injection resistors (84.0 µm for I and
  25.3 µm for Q). The ladder's output resistance of one rung (38.3 µm) is in series with each
  injection resistor, and the pair sets 1.5 times the range of the 7-bit DAC, so the step is
  about 0.75 times the 7-bit step. Code 128 injects nothing, and the top bit also sets the hold
  polarity.

3. Results
==========

The figures below come from the block benches ``benches/blocks/doubler.sp`` and
``benches/blocks/doubler_trim.sp`` on the schematic with estimated wire loads, driven from the
vcobuf with the bypass attached and the output mux as load (runs dac-8bit-1, 8-bit offset
DACs, commit b7c1fdf), and from the output bench (``signoff sim``, same commit). The following
table gives them at each corner.

=====================================================  ==============  ===============  ==============  ===============
Figure                                                 tt              slow             fast            Target
=====================================================  ==============  ===============  ==============  ===============
10 GHz into the outbuf input, peak differential        0.340 V         0.223 V          0.392 V         at least 0.30 V
IP output at 10 GHz into 200 fF a side (output bench)  377 mV          314 mV           393 mV          at least 300 mV
supply current from vcc, doubled mode                  7.12 mA         6.74 mA          7.54 mA         7.6 mA at tt
supply current from vcc, bypass                        0.34 mA         0.29 mA          0.40 mA
XOR tail, least                                        0.332 V         0.278 V          0.400 V         at least 0.2 V
peak sg13_lv device voltage, both modes                1.218 V         1.159 V          1.276 V         at most 1.32 V
limiter input, peak differential, I and Q              0.180, 0.134 V  0.143, 0.129 V   0.212, 0.137 V
offset DAC step, I and Q (largest read)                0.098, 0.097°   0.107, 0.111°    0.097, 0.089°   at most 0.15°
offset DAC range at the limiter input, I and Q         ±39.1, ±29.0    ±34.2, ±31.9     ±43.7, ±27.2    ±19 mV
                                                       mV              mV               mV
trim span and step                                     17.3°, 0.557°   13.9°, 0.447°    18.9°, 0.608°   ±9°, 0.6°
XOR zero, trim code (doubler_trim.sp)                  11.8            18.2             13.2            8 to 23
I-Q phase at the limiter inputs, mid trim              75.0°           78.0°            70.0°
5 GHz subharmonic at mid codes, no mismatch            -65.8 dBc       -63.7 dBc        -65.1 dBc
=====================================================  ==============  ===============  ==============  ===============

The DAC step is read three ways at each corner: from code 128 to 129, from 127 to 128, where
every bit of the ladder turns over, and as the mean over the whole range. The table gives the
largest. The mean is the largest reading on Q at every corner and lies up to 11% above the
step at mid code (Q at fast, 0.089° against 0.080°). The range is the crossing shift from
code 0 to 255 times the limiter input amplitude. The swing into the outbuf input misses
0.30 V at slow. The 7-bit DACs gave ±26.2 and ±19.0 mV at tt, ±22.9 and ±21.2 mV at slow and
±29.2 and ±17.5 mV at fast, in steps of up to 0.148°. With the 7-bit injection resistors kept,
the 8-bit ladder gave ±26.3 and ±19.1 mV at tt in steps of 0.066 and 0.064° (run dac-8bit-2),
so the eighth bit alone does not widen the range (``doc/failures/doubler-dac-q-range-fast.md``).
The lower injection resistors load the Q network a little more, so the
XOR zero moved by 0.6 to 0.8 codes against the 7-bit DAC, and the supply current fell by up to
0.04 mA. The XOR zero comes from ``benches/blocks/doubler_trim.sp`` with the offset DACs at mid
code, where their injection is zero. The first cut gave 0.202 V and 0.123 V at tt and slow,
6.0 mA, and its XOR zero at codes 5 (slow) to 23 (fast). Each block bench takes 3 to 4 minutes
a corner beside other runs, and the output bench 17 to 20 s.

4. Open points
==============

The 10 GHz swing at slow stays short of 0.30 V. Diagnostic runs put the limit in the lower pair
at ss and 125 °C, which needs a larger gate swing than the limiter can give without taking the
XOR tail below 0.2 V. Two corner crossings were run once with ``benches/blocks/doubler_nodes.sp`` at mid codes, before the 8-bit DACs. With
slow models at -40 °C and 1.425 V the XOR tail keeps 0.212 V and the swing into the outbuf
input is 0.327 V. With fast models at 125 °C and 1.425 V the tail keeps 0.374 V and the swing
is 0.287 V, short of 0.30 V. The gate divider ratio cannot rise much above 0.78, because the
gates would then pass 1.3 V at fast.

The review's step, headroom and trim runs (D4 to D6) are made by the decks in the following
table, on the schematic with estimated wire loads of commit 33650c9, driven from the vcobuf with
the bypass attached and the output mux as load. ``make doubler-runs`` makes every run, two at a
time, and ``make corner-NAME@CORNER`` makes one.

=========================  =====================================================  ===================================
Deck (benches/blocks)      Run                                                    Corners
=========================  =====================================================  ===================================
``doubler_step.sp``        bypass to doubled and back, each hold on, a polarity   tt, fast_hot, fast, slow_high,
                           change while held and each release, with the bits      slow_cold_high
                           driven by kit buffers; peak across any two terminals
                           of every sg13_lv device
``doubler_headroom.sp``    drain of every tail source at mid codes and with each  slow_cold, fast_hot_low, tt, slow,
                           limiter held at both polarities                        fast
``doubler_quadrature.sp``  I-Q phase at the limiter inputs over 25 fixed seeds    tt, slow, fast, slow_cold
                           of the kit's rppd and cap_cmim mismatch
``doubler_trim.sp``        XOR zero over the trim codes, no mismatch              tt, slow, fast, slow_cold, fast_hot
=========================  =====================================================  ===================================

The crossings are fast models at 125 °C with vcc 1.575 V (fast_hot), slow models at 125 °C and
at -40 °C with vcc 1.575 V (slow_high, slow_cold_high), slow models at -40 °C with vcc 1.425 V
(slow_cold) and fast models at 125 °C with vcc 1.425 V (fast_hot_low), each with its vdd at the
same end of its range. The block benches' own fast and slow corners are fast models at -40 °C
with vcc 1.575 V and slow models at 125 °C with vcc 1.425 V. The step results are given in the following table.

===============================================  =========  ==========  ==========  ==========  ==============  ============
Figure                                           tt         fast_hot    fast        slow_high   slow_cold_high  Limit
===============================================  =========  ==========  ==========  ==========  ==============  ============
peak sg13_lv voltage (hold switch XM27 or XM30)  1.379 V    1.623 V     1.365 V     1.625 V     1.379 V         at most 1.32 V
peak of every other device (XM2, at mode on)     1.244 V    1.294 V     1.304 V     1.302 V     1.313 V         at most 1.32 V
lower-pair gates, highest                        1.185 V    1.240 V     1.248 V     1.229 V     1.240 V
===============================================  =========  ==========  ==========  ==========  ==============  ============

The lower pair's gates stay at least 70 mV under the rule through every step, so the hand
estimate of 1.305 V does not occur. The hold switches fail the rule, because the gate edge
kicks their floating drains (``doc/failures/doubler-hold-switch-kick.md``). A 100 kΩ bleed from
each hold pair's emitter node to ground brings the peak to 1.294 V at fast_hot, 1.302 V at
slow_high and 1.313 V at slow_cold_high in runs of a copy of the netlist, with the hold switches
at 1.275 V or less. The peak that remains is the mode_b line's overshoot above vdd from the kit
buffer that drives it in the deck.

The tail sources are given in the following table, as the least drain voltage at mid codes and,
in parentheses, over both hold polarities of each limiter.

===================  ================  ================  ================  ================  ================
Tail source          slow_cold         fast_hot_low      tt                slow              fast
===================  ================  ================  ================  ================  ================
followers            0.423 (0.423) V   0.578 (0.575) V   0.552 (0.549) V   0.543 (0.541) V   0.569 (0.566) V
I limiter            0.228 (0.165) V   0.385 (0.308) V   0.354 (0.285) V   0.304 (0.234) V   0.410 (0.347) V
Q limiter            0.231 (0.181) V   0.384 (0.327) V   0.354 (0.302) V   0.315 (0.255) V   0.399 (0.359) V
XOR                  0.212 (0.206) V   0.374 (0.364) V   0.327 (0.318) V   0.272 (0.265) V   0.395 (0.385) V
limiter bias sink    0.289 (0.278) V   0.471 (0.459) V   0.426 (0.413) V   0.405 (0.392) V   0.462 (0.449) V
===================  ================  ================  ================  ================  ================

The limiter inputs are re-biased at lim_bias after the 3 pF coupling from the followers, so the
followers' emitters (0.42 V at slow_cold) do not set the limiter tails. lim_bias sits at 1.147 V
at slow_cold and 1.154 V at fast_hot_low. Every tail keeps 0.2 V at mid codes, but a limiter held
at polarity 0 at slow_cold leaves 0.165 V (I) and 0.181 V (Q)
(``doc/failures/doubler-hold-tail-cold.md``). Hold pairs of three unit devices a side keep
0.215 V and 0.224 V in a run of a copy of the netlist. The lower pair's drain to source is only
0.08 to 0.14 V at mid codes, so its on device runs in triode, as review finding D1 says.

The trim's reach against the quadrature error of passive mismatch is given in the following
table. The spread is the sample standard deviation of the I-Q phase at the limiter inputs over
the 25 seeds. The zero and the trim's slope there come from ``doubler_trim.sp``, and the range is
the code at which the XOR's zero lands with the I-Q phase moved by 4 sigma either way.

==========================================  ====================  ====================  ====================
Figure                                      tt                    slow                  fast
==========================================  ====================  ====================  ====================
I-Q phase spread, 1 sigma                   0.267°                0.266°                0.261°
XOR zero, code                              10.48                 16.54                 11.62
trim slope at the zero                      0.615° a code         0.413° a code         0.645° a code
zero with 4 sigma either way, codes         8.74 to 12.23         14.12 to 19.18        10.04 to 13.30
margin to codes 0 and 31                    6.13°, 8.97°          7.75°, 3.97°          7.24°, 9.47°
margin to codes 8 and 23                    0.46°, 5.57°          2.96°, 1.41°          1.35°, 5.53°
==========================================  ====================  ====================  ====================

The zero stays inside the middle half of the codes with 4 sigma of network mismatch at tt, slow
and fast, with the least margin at tt (0.74 code above code 8). A hand calculation from the
kit's matching figures agrees with the spread. The rppd of the I branch (2 by 1.39 µm) and of the
Q branch (2 by 0.54 µm) draw 0.97% and 1.43% in 40 seeds of the kit's model, the capacitors 1%
over the square root of their area in µm², and each branch's phase moves by at most 0.5 rad per
unit of relative RC change. Averaged over the two sides this gives at most 0.35°. Without
mismatch the I-Q phase at tt reads 77.03° against a mean of 76.93° over the seeds.

At the crossings the zero sits at code 8.98 with slow models at -40 °C and 1.425 V and at 12.30
with fast models at 125 °C and 1.575 V. At the first the spread is 0.255° a sigma, and the zero
with 4 sigma reaches down to code 7.24, which is 0.48° outside the middle half but 4.88° inside
code 0. At the second, with 0.267° a sigma (not run there), it spans codes 10.56 to 14.14. Between 125 °C and -40 °C at slow the zero
moves by 7.6 codes (4.2° of I-Q phase), so a trim found at one temperature does not hold at the
other. The span of the trim is still short of ±9°.
