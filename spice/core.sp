* ------------------------------------------------------------------------------
* core.sp    Analog core of the doubling PLL
* ------------------------------------------------------------------------------

.include spice/coil.sp
.include spice/fbdiv.sp

.subckt core ref out_p out_n
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ oi0 oi1 oi2 oi3 oi4 oi5 oq0 oq1 oq2 oq3 oq4 oq5 hold_i hold_q
+ mode preset p0 p1
+ fc_en fc_clr fc_q0 fc_q1 fc_q2 fc_q3 fc_q4 fc_q5 fc_q6 fc_q7 fc_q8 fc_q9
+ dc_sel_i dc_sel_q dc_swap dc_clk dc_dec dirty_ref dirty_fb
+ vcc vdd vss

* bias
xbias   vbt iref_cp vpreset vcc vdd vss bias

* phase detector, pump, filter
xpfd    ref fb up up_b dn dn_b dirty_ref dirty_fb vdd vss pfd
xcp     up up_b dn dn_b preset iref_cp vpreset cpout vdd vss cp
xlpf    cpout vtune vss lpf

* oscillator and its two buffers
xcoil   lp ln vcc vss coil q=10
xvco    lp ln vtune b0 b1 b2 b3 b4 vbt vcc vdd vss vco
xbufdiv lp ln fdp fdn vbt vcc vss vcobuf
xbufdbl lp ln fxp fxn vbt vcc vss vcobuf

* feedback divider and frequency counter
xfbdiv  fdp fdn fb f1g25 p0 p1 vbt vcc vdd vss fbdiv
xfcount f1g25 fc_en fc_clr fc_q0 fc_q1 fc_q2 fc_q3 fc_q4 fc_q5 fc_q6 fc_q7 fc_q8 fc_q9 vdd vss fcount

* doubler, bypass, output mux
xdbl    fxp fxn dp dn ilp iln qlp qln mode t0 t1 t2 t3 t4
+       oi0 oi1 oi2 oi3 oi4 oi5 oq0 oq1 oq2 oq3 oq4 oq5 hold_i hold_q vbt vcc vdd vss doubler
xbyp    fxp fxn bp bn mode vbt vcc vdd vss bypass
xout    dp dn bp bn mode out_p out_n vbt vcc vdd vss outbuf

* duty comparator
xdc     dp dn ilp iln qlp qln dc_sel_i dc_sel_q dc_swap dc_clk dc_dec vcc vdd vss dutycmp

.ends core
