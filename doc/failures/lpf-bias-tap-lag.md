# lpf: phase margin lost to the varactor bias taps

With a 600 uA pump the filter (R1 3.40 kohm, C1 124.6 pF, C2 1.00 pF, R3 1.21 kohm, C3 0.76 pF) crosses at 2.06 MHz with 60.8 deg of margin at tt when the varactor gates are taken as fixed. The gates do not stay fixed. Each slice's gate reaches its bias tap vbK through the gate-bias rppd, and the taps come off a ladder of about 10 kohm steps with only 0.29 pF of cap_cmim each, so at 2 MHz the taps follow vtune by 11 to 18%. The voltage that tunes the oscillator then lags vtune by 6 to 12 deg at 2 MHz, and the loop keeps 47 to 51 deg at nominal Kvco and 44 deg at worst over Kvco ±15% and ±10% on rppd and cap_cmim, against 60 and 55 deg in Architecture §4.

Lowering the gate-bias resistance does not cure it. At 2 kohm the worst slice gains about 1 deg and slice 4 about 3 deg, because the lag sits in the taps, not in the gate resistors. With 30 times the decoupling on each tap (about 9 pF) slices 0 to 3 lag by less than 3.5 deg in the lpf bench's AC run, while slice 4 still lags by about 9.6 deg.

No third-order passive filter of these elements with C1 up to 130 pF reaches 60 deg against the worst slice. The best found keeps 52 deg at nominal Kvco. The fix belongs in the oscillator's tap network (much larger decoupling on vb0 to vb4, or a lower-impedance ladder), after which the filter's figures without gate lag apply.

The oscillator's tap network was replaced by a ladder of a fifteenth of the resistance with lower gate feeds (vco: varactor gates lag vtune at the loop bandwidth), which hold the lag under 1.35 deg at vtune 0.45 V. With that netlist the loop crosses at 2.18 MHz with 57.5 deg at tt and nominal Kvco, and keeps 54.4 deg at worst over tt, slow and fast and Kvco ±15%.

That filter then spread too far over the corners and was refitted (lpf: bandwidth spread over corners after the stiffer varactor bias).
