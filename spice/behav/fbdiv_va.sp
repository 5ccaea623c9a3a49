* ------------------------------------------------------------------------------
* fbdiv_va.sp    Behavioural divide-by-20 to a CMOS feedback clock
* ------------------------------------------------------------------------------

* The counter runs on XSPICE events, which land up to one time step after the
* input crossing. Its output only arms an analog gate, so the feedback rising
* edge is placed by the input zero crossing itself and carries no step jitter.
* The arming delays assume an input near fnom (4 to 6 GHz at 5 GHz).

.subckt fbdiv_va inp inn fb vdd vss delay=100p ratio=20 fnom=5e9 vsharp=50m rout=100

* input comparator
ediff  diff   vss  inp inn  1
bslice slice  vss  v = 0.5 + 0.5 * tanh(v(diff, vss) / {vsharp})
aadc   [diff] [clk]  fbdiv_adc
.model fbdiv_adc adc_bridge(in_low=0 in_high=0 rise_delay=0.1p fall_delay=0.1p)

* counter and arming
* Every XSPICE delay is set here, because the defaults are 1 ns.
adiv   clk  arm  fbdiv_count
abuf   arm  hold fbdiv_buffer
.model fbdiv_count  d_fdiv(div_factor={ratio} high_cycles={ratio/2} i_count=0
+                          rise_delay={0.75/fnom} fall_delay={0.75/fnom})
.model fbdiv_buffer d_buffer(rise_delay={0.5/fnom} fall_delay={0.5/fnom})
adaca  [arm]  [arma]  fbdiv_dac
adacb  [hold] [holda] fbdiv_dac
.model fbdiv_dac dac_bridge(out_low=0 out_high=1 out_undef=0 t_rise=5p t_fall=5p)

* retiming gate
* arm rises in the low half-cycle before the selected edge and hold rises in
* the high half-cycle after it, so the gate output follows slice at that edge.
bgate  gate   0    v = v(arma) * v(slice, vss) * (1 - v(holda)) + v(holda)

* delay and output driver
tdelay gate  0  late  0  z0=50 td={delay}
rterm  late  0  50
bout   drive vss  v = v(late) * v(vdd, vss)
rdrive drive fb   {rout}

.ends fbdiv_va
