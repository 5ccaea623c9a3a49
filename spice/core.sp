* ------------------------------------------------------------------------------
* core.sp    Analog core of the doubling PLL
* ------------------------------------------------------------------------------

.include spice/coil.sp
.include spice/fbdiv.sp

* ---------------------------------------------------------------- oscillator and clock paths
* Everything that the tank drives, so that oscillator runs see the core's loads.
* Band, mode and hold bits come with their complements from the logic's registers.

.subckt osc vtune fb f1g25 out_p out_n
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n t0 t1 t2 t3 t4
+ oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b
+ mode mode_b p0 p1 dp dn vbt vcc vdd vss params: q=10

* oscillator and its two buffers
xcoil   lp ln vcc vss coil q={q}
xvco    lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcc vdd vss vco
xbufdiv lp ln fdp fdn vbt vcc vss vcobuf
xbufdbl lp ln fxp fxn vbt vcc vss vcobuf

* feedback divider
xfbdiv  fdp fdn fb f1g25 p0 p1 vbt vcc vdd vss fbdiv

* doubler, bypass, output mux
xdbl    fxp fxn dp dn mode mode_b t0 t1 t2 t3 t4
+       oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b
+       vbt vcc vdd vss doubler
xbyp    fxp fxn bp bn mode vbt vcc vdd vss bypass
xout    dp dn bp bn mode out_p out_n vbt vcc vdd vss outbuf

.ends osc

* ---------------------------------------------------------------- phase path
* Phase detector, pump and filter, as the pump bench runs them.

.subckt phase ref fb pfd_rst preset iref_cp vpreset cpout vtune dirty_ref dirty_fb vdd vss
xpfd    ref fb pfd_rst up up_b dn dn_b dirty_ref dirty_fb vdd vss pfd
xcp     up up_b dn dn_b preset iref_cp vpreset cpout vdd vss cp
xlpf    cpout vtune vss lpf
.ends phase

* ---------------------------------------------------------------- core

.subckt core ref out_p out_n
+ b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n t0 t1 t2 t3 t4
+ oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b
+ mode mode_b preset pfd_rst p0 p1
+ fc_en fc_clr fc_q0 fc_q1 fc_q2 fc_q3 fc_q4
+ dc_swap dc_clk dc_dec dirty_ref dirty_fb
+ vcc vdd vss params: q=10

* bias
xbias   vbt iref_cp vpreset vcc vdd vss bias

* phase detector, pump, filter
xphase  ref fb pfd_rst preset iref_cp vpreset cpout vtune dirty_ref dirty_fb vdd vss phase

* oscillator and clock paths
xosc    vtune fb f1g25 out_p out_n b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n t0 t1 t2 t3 t4
+       oi0 oi1 oi2 oi3 oi4 oi5 oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b
+       mode mode_b p0 p1 dp dn vbt vcc vdd vss osc q={q}

* frequency counter
xfcount f1g25 fc_en fc_clr fc_q0 fc_q1 fc_q2 fc_q3 fc_q4 vdd vss fcount

* duty comparator
xdc     dp dn dc_swap dc_clk dc_dec vcc vdd vss dutycmp

.ends core
