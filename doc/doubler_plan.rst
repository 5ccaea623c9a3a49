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
