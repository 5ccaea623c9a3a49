doubler_headroom testbench
* ------------------------------------------------------------------------------
* doubler_headroom.sp    Tail voltages of followers, limiters and XOR
* ------------------------------------------------------------------------------

.include tt.inc
.include vcobuf.spice
.include doubler.spice
.include bypass.spice
.include outbuf.spice

.param fin=5e9 tank=0.207 rtank=125 ramp=1n
.param trim=16 offi=128 offq=128 holdi=0 holdq=0 doubled=1

* ------------------------------------------------------------------ supplies and bias
* Each cell has its own vcc so that its current can be read.
vvcc   vccd  0  {vcc}
vvdd   vddd  0  {vdd}
vbuf   vccv  0  {vcc}
vbyp   vccy  0  {vcc}
vout   vcco  0  {vcc}
vlog   vdd   0  {vdd}
vbias  vccb  0  {vcc}
ibt    vccb  vbt  100u
xbt    vbt   vbt  0  0  sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ------------------------------------------------------------------ tank stand-in
* Tank swing of the oscillator with both buffers at tt (0.207 V a side around
* vcc, settled after 12 ns) behind half of the tank's 250 ohm at resonance. The
* amplitude rises over the first nanosecond so that the input couplings start
* without a differential charge. The same swing is used at every corner.
bsp    tankp0  0  v = {vcc} + {tank}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
bsn    tankn0  0  v = {vcc} - {tank}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
rtp    tankp0  tankp  {rtank}
rtn    tankn0  tankn  {rtank}

* ------------------------------------------------------------------ controls
vmode  mode    0  {vdd*doubled}
vmodeb mode_b  0  {vdd*(1-doubled)}
vt0    t0      0  {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1    t1      0  {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2    t2      0  {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3    t3      0  {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4    t4      0  {vdd*(floor(trim/16)-2*floor(trim/32))}
voi0   oi0     0  {vdd*(floor(offi/1)-2*floor(offi/2))}
voi1   oi1     0  {vdd*(floor(offi/2)-2*floor(offi/4))}
voi2   oi2     0  {vdd*(floor(offi/4)-2*floor(offi/8))}
voi3   oi3     0  {vdd*(floor(offi/8)-2*floor(offi/16))}
voi4   oi4     0  {vdd*(floor(offi/16)-2*floor(offi/32))}
voi5   oi5     0  {vdd*(floor(offi/32)-2*floor(offi/64))}
voi6   oi6     0  {vdd*(floor(offi/64)-2*floor(offi/128))}
voi7   oi7     0  {vdd*(floor(offi/128)-2*floor(offi/256))}
voq0   oq0     0  {vdd*(floor(offq/1)-2*floor(offq/2))}
voq1   oq1     0  {vdd*(floor(offq/2)-2*floor(offq/4))}
voq2   oq2     0  {vdd*(floor(offq/4)-2*floor(offq/8))}
voq3   oq3     0  {vdd*(floor(offq/8)-2*floor(offq/16))}
voq4   oq4     0  {vdd*(floor(offq/16)-2*floor(offq/32))}
voq5   oq5     0  {vdd*(floor(offq/32)-2*floor(offq/64))}
voq6   oq6     0  {vdd*(floor(offq/64)-2*floor(offq/128))}
voq7   oq7     0  {vdd*(floor(offq/128)-2*floor(offq/256))}
vhi    hold_i    0  {vdd*holdi}
vhib   hold_i_b  0  {vdd*(1-holdi)}
vhq    hold_q    0  {vdd*holdq}
vhqb   hold_q_b  0  {vdd*(1-holdq)}

* ------------------------------------------------------------------ cells as in the core
xbuf   tankp tankn fxp fxn vbt vccv 0 vcobuf
xdbl   fxp fxn dp dn mode mode_b t0 t1 t2 t3 t4 oi0 oi1 oi2 oi3 oi4 oi5
+      oi6 oi7 oq0 oq1 oq2 oq3 oq4 oq5 oq6 oq7 hold_i hold_i_b hold_q hold_q_b vbt vccd vddd 0 doubler
xbyp   fxp fxn bp bn mode vbt vccy vdd 0 bypass
xout   dp dn bp bn mode outp outn vbt vcco vdd 0 outbuf
cadcp  outp  0  200f
cadcn  outn  0  200f

.options method=trap

.control
set num_threads=1
define low(least, value) least + (value - least)*(value lt least)

* Settle 2 ns from the ramp, then measure over four input periods.
let tsettle = 2e-9
let periods = 4
let fin = 5e9
let rule = 0.2
set failures = 0
set misses = 0

* ------------------------------------------------------------------ cases
* 1 mid codes, 2 and 3 hold_i at I code 0 and 128, 4 and 5 hold_q at Q code
* 0 and 128
foreach case 1 2 3 4 5
  alterparam offi=128
  alterparam offq=128
  alterparam holdi=0
  alterparam holdq=0
  if $case = 2
    alterparam holdi=1
    alterparam offi=0
  end
  if $case = 3
    alterparam holdi=1
  end
  if $case = 4
    alterparam holdq=1
    alterparam offq=0
  end
  if $case = 5
    alterparam holdq=1
  end
  reset
  let tstop = tsettle + periods/fin
  tran 0.5p $&tstop $&tsettle 0.5p
  if length(time) < 100
    let failed = $failures + 1
    set failures = "$&failed"
  end

  * tail current sources, drain to source; a missing node leaves -1, a miss
  foreach tail follower_p follower_n limiter_i limiter_q xor bias_sink
    let $tail = -1
  end
  let follower_p = vecmin(v(xdbl.follow_p))
  let follower_n = vecmin(v(xdbl.follow_n))
  let limiter_i = vecmin(v(xdbl.tail_src_i))
  let limiter_q = vecmin(v(xdbl.tail_src_q))
  let xor = vecmin(v(xdbl.xor_tail))
  let bias_sink = vecmin(v(xdbl.lim_bias_sink))

  * emitters of the limiter pairs, over switch and source, and collector to
  * emitter of the pair that carries the tail (the hold pair while held)
  let emitter_i = vecmin(v(xdbl.tail_i))
  let emitter_q = vecmin(v(xdbl.tail_q))
  let limiter_i_vce = vecmin(v(xdbl.lim_ip) - v(xdbl.tail_i))
  let limiter_i_vce = low(limiter_i_vce, vecmin(v(xdbl.lim_in) - v(xdbl.tail_i)))
  if $case = 2 or $case = 3
    let emitter_i = vecmin(v(xdbl.hold_tail_i))
    let limiter_i_vce = vecmin(v(xdbl.lim_ip) - v(xdbl.hold_tail_i))
    let limiter_i_vce = low(limiter_i_vce, vecmin(v(xdbl.lim_in) - v(xdbl.hold_tail_i)))
  end
  let limiter_q_vce = vecmin(v(xdbl.lim_qp) - v(xdbl.tail_q))
  let limiter_q_vce = low(limiter_q_vce, vecmin(v(xdbl.lim_qn) - v(xdbl.tail_q)))
  if $case = 4 or $case = 5
    let emitter_q = vecmin(v(xdbl.hold_tail_q))
    let limiter_q_vce = vecmin(v(xdbl.lim_qp) - v(xdbl.hold_tail_q))
    let limiter_q_vce = low(limiter_q_vce, vecmin(v(xdbl.lim_qn) - v(xdbl.hold_tail_q)))
  end
  let follower_vce = vecmin(v(vccd) - v(xdbl.follow_p))
  let follower_vce = low(follower_vce, vecmin(v(vccd) - v(xdbl.follow_n)))
  let quad_vce = vecmin(v(dp) - v(xdbl.xor_left))
  let quad_vce = low(quad_vce, vecmin(v(dn) - v(xdbl.xor_left)))
  let quad_vce = low(quad_vce, vecmin(v(dp) - v(xdbl.xor_right)))
  let quad_vce = low(quad_vce, vecmin(v(dn) - v(xdbl.xor_right)))
  let pair_vds = vecmin(v(xdbl.xor_left) - v(xdbl.xor_tail))
  let pair_vds = low(pair_vds, vecmin(v(xdbl.xor_right) - v(xdbl.xor_tail)))

  * bias points
  let lim_bias = mean(v(xdbl.lim_bias))
  let input_i_cm = mean(v(xdbl.iphase_p) + v(xdbl.iphase_n))/2
  let input_q_cm = mean(v(xdbl.qphase_p) + v(xdbl.qphase_n))/2
  let gate_cm = mean(v(xdbl.xor_gate_p) + v(xdbl.xor_gate_n))/2
  let ivcc = -mean(vvcc#branch)*1e3

  echo "follower_p_tail_v_$case = $&follower_p"
  echo "follower_n_tail_v_$case = $&follower_n"
  echo "limiter_i_tail_v_$case = $&limiter_i"
  echo "limiter_q_tail_v_$case = $&limiter_q"
  echo "xor_tail_v_$case = $&xor"
  echo "bias_sink_v_$case = $&bias_sink"
  echo "limiter_i_emitter_v_$case = $&emitter_i"
  echo "limiter_q_emitter_v_$case = $&emitter_q"
  echo "follower_vce_v_$case = $&follower_vce"
  echo "limiter_i_vce_v_$case = $&limiter_i_vce"
  echo "limiter_q_vce_v_$case = $&limiter_q_vce"
  echo "quad_vce_v_$case = $&quad_vce"
  echo "lower_pair_vds_v_$case = $&pair_vds"
  echo "lim_bias_v_$case = $&lim_bias"
  echo "input_i_cm_v_$case = $&input_i_cm"
  echo "input_q_cm_v_$case = $&input_q_cm"
  echo "gate_cm_v_$case = $&gate_cm"
  echo "ivcc_ma_$case = $&ivcc"

  * Every tail source must keep the rule. Each limiter's input pair and hold
  * pair share one source, so its drain is judged in every case.
  let below = (follower_p lt rule) + (follower_n lt rule) + (limiter_i lt rule)
  let below = below + (limiter_q lt rule) + (xor lt rule) + (bias_sink lt rule)
  let missed = $misses + below
  set misses = "$&missed"
  destroy all
end
echo "tail_rule_v = $&rule"
echo "tail_rule_misses = $misses"
echo "measure_failures = $failures"
.endc
.end
