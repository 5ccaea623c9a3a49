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
  0.13 V (Q) to 0.18 V (I) peak at tt at the vcobuf's drive, so a 6-bit code at 0.15° a step
  spans at most about ±11 mV on the Q path. Each DAC is therefore a 7-bit R-2R ladder of rppd,
  driven by its code bits at vdd and set against a vdd/2 divider of the same resistance, and
  the difference reaches the limiter's input bias through a pair of injection resistors
  (145.3 µm for I and 57.1 µm for Q, about half those of the 6-bit ladder). Code 64 injects
  nothing, and the top bit also sets the hold polarity. The Q step spreads from 0.116° at fast
  to 0.148° at slow, so with 0.15° held at slow the Q range at fast stays short of 19 mV.

3. Results
==========

The figures below come from the block benches ``benches/blocks/doubler.sp`` and
``benches/blocks/doubler_trim.sp`` on the schematic with estimated wire loads, driven from the
vcobuf with the bypass attached and the output mux as load (runs dac-7bit-2, 7-bit offset
DACs, commit eed846d), and from the output bench (``signoff sim``, same commit). The following
table gives them at each corner.

=====================================================  ==============  ===============  ==============  ===============
Figure                                                 tt              slow             fast            Target
=====================================================  ==============  ===============  ==============  ===============
10 GHz into the outbuf input, peak differential        0.343 V         0.226 V          0.395 V         at least 0.30 V
IP output at 10 GHz into 200 fF a side (output bench)  378 mV          317 mV           393 mV          at least 300 mV
supply current from vcc, doubled mode                  7.16 mA         6.78 mA          7.58 mA         7.6 mA at tt
supply current from vcc, bypass                        0.33 mA         0.28 mA          0.38 mA
XOR tail, least                                        0.330 V         0.275 V          0.398 V         at least 0.2 V
peak sg13_lv device voltage, both modes                1.218 V         1.159 V          1.276 V         at most 1.32 V
limiter input, peak differential, I and Q              0.179, 0.134 V  0.143, 0.129 V   0.211, 0.137 V
offset DAC step, I and Q (largest read)                0.132, 0.128°   0.145, 0.148°    0.129, 0.116°   at most 0.15°
offset DAC range at the limiter input, I and Q         ±26.2, ±19.0    ±22.9, ±21.2     ±29.2, ±17.5    ±19 mV
                                                       mV              mV               mV
trim span and step                                     17.2°, 0.556°   13.8°, 0.446°    18.8°, 0.607°   ±9°, 0.6°
XOR zero, trim code (doubler_trim.sp)                  11.2            17.4             12.6            8 to 23
I-Q phase at the limiter inputs, mid trim              75.0°           78.1°            70.1°
5 GHz subharmonic at mid codes, no mismatch            -65.6 dBc       -63.0 dBc        -65.8 dBc
=====================================================  ==============  ===============  ==============  ===============

The DAC step is read three ways at each corner: from code 64 to 65, from 63 to 64, where every
bit of the ladder turns over, and as the mean over the whole range. The table gives the
largest, and the three agree within 7%. The range is the crossing shift from code 0 to 127
times the limiter input amplitude. The swing into the outbuf input misses 0.30 V at slow, and
the Q range misses 19 mV at fast (``doc/failures/doubler-dac-q-range-fast.md``). The 6-bit
DACs gave ±13.2 and ±9.0 mV at tt, ±11.5 and ±10.1 mV at slow and ±14.7 and ±8.1 mV at fast.
The lower Q injection resistor loads the Q network a little more, so the XOR zero moved by
0.7 to 0.9 codes against the 6-bit DAC, and the supply current fell by 0.04 mA. The XOR zero
comes from ``benches/blocks/doubler_trim.sp`` with the offset DACs at mid code, where their
injection is zero. The first cut gave 0.202 V and 0.123 V at tt and slow, 6.0 mA, and its XOR
zero at codes 5 (slow) to 23 (fast). Each block bench takes 3 to 4 minutes a corner beside
other runs, and the output bench 17 to 20 s.

4. Open points
==============

The 10 GHz swing at slow stays short of 0.30 V. Diagnostic runs put the limit in the lower pair
at ss and 125 °C, which needs a larger gate swing than the limiter can give without taking the
XOR tail below 0.2 V. The Q offset DAC spans ±17.5 mV at fast, and reaching 19 mV there with
0.15° held at slow needs an eighth bit or a Q injection that tracks the steeper Q crossing at
fast. Two corner crossings were run once with ``benches/blocks/doubler_nodes.sp`` at mid codes. With
slow models at -40 °C and 1.425 V the XOR tail keeps 0.212 V and the swing into the outbuf
input is 0.327 V. With fast models at 125 °C and 1.425 V the tail keeps 0.374 V and the swing
is 0.287 V, short of 0.30 V. The gate divider ratio cannot rise much above 0.78, because the
gates would then pass 1.3 V at fast.
