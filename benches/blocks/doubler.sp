doubler testbench
* ------------------------------------------------------------------------------
* doubler.sp    Doubler in its core surroundings, both modes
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
define up(worst, peak) worst + (peak - worst)*(peak gt worst)

* Settle 2 ns from the ramp, then measure over four input periods.
let tsettle = 2e-9
let periods = 4
let fin = 5e9
set vlvd = 0
set vlvb = 0
set failures = 0

* ------------------------------------------------------------------ cases
* 1 nominal, 2 offsets 129, 3 offsets 0, 4 offsets 255, 5 trim 0, 6 trim 31,
* 7 and 8 hold_i at I code 0 and 128, 9 and 10 hold_q at Q code 0 and 128,
* 11 bypass mode, 12 offsets 127 (every ladder bit turns over at 127 to 128)
foreach case 1 2 3 4 5 6 7 8 9 10 11 12
  alterparam trim=16
  alterparam offi=128
  alterparam offq=128
  alterparam holdi=0
  alterparam holdq=0
  alterparam doubled=1
  if $case = 2
    alterparam offi=129
    alterparam offq=129
  end
  if $case = 3
    alterparam offi=0
    alterparam offq=0
  end
  if $case = 4
    alterparam offi=255
    alterparam offq=255
  end
  if $case = 5
    alterparam trim=0
  end
  if $case = 6
    alterparam trim=31
  end
  if $case = 7
    alterparam holdi=1
    alterparam offi=0
  end
  if $case = 8
    alterparam holdi=1
  end
  if $case = 9
    alterparam holdq=1
    alterparam offq=0
  end
  if $case = 10
    alterparam holdq=1
  end
  if $case = 11
    alterparam doubled=0
  end
  if $case = 12
    alterparam offi=127
    alterparam offq=127
  end
  reset
  let tstop = tsettle + periods/fin
  tran 0.5p $&tstop $&tsettle 0.5p

  * network phase at the limiter inputs
  let net_i = v(xdbl.iphase_p) - v(xdbl.iphase_n)
  let net_q = v(xdbl.qphase_p) - v(xdbl.qphase_n)
  let lim_i = v(xdbl.lim_ip) - v(xdbl.lim_in)
  let lim_q = v(xdbl.lim_qp) - v(xdbl.lim_qn)
  let net_phase = 0
  let li_duty = 0.5
  let lq_duty = 0.5
  if $case < 7 or $case = 12
    let edge#ni_rise = -1
    let edge#nq_rise = -1
    meas tran edge#ni_rise when net_i=0 rise=2
    let tdq = edge#ni_rise - 0.75/fin
    meas tran edge#nq_rise when net_q=0 rise=1 td=$&tdq
    let edge#li_rise = -1
    let edge#li_fall = -1
    let edge#lq_rise = -1
    let edge#lq_fall = -1
    meas tran edge#li_rise when lim_i=0 rise=2
    meas tran edge#li_fall when lim_i=0 fall=1 td=$&edge#li_rise
    meas tran edge#lq_rise when lim_q=0 rise=2
    meas tran edge#lq_fall when lim_q=0 fall=1 td=$&edge#lq_rise
    if edge#ni_rise < 0 or edge#nq_rise < 0 or edge#li_rise < 0 or edge#li_fall < 0 or edge#lq_rise < 0 or edge#lq_fall < 0
      let failed = $failures + 1
      set failures = "$&failed"
    end
    let net_phase = (edge#ni_rise - edge#nq_rise)*fin*360
    let li_duty = (edge#li_fall - edge#li_rise)*fin
    let lq_duty = (edge#lq_fall - edge#lq_rise)*fin
  end
  set netphase$case = "$&net_phase"
  set lid$case = "$&li_duty"
  set lqd$case = "$&lq_duty"

  * coherent DFT over whole input periods
  linearize
  let last = length(time) - 2
  let tt = time[0,$&last]
  let o = (v(dp) - v(dn))[0,$&last]
  let c5 = 2*mean(o*cos(2*pi*fin*tt))
  let s5 = 2*mean(o*sin(2*pi*fin*tt))
  let c10 = 2*mean(o*cos(4*pi*fin*tt))
  let s10 = 2*mean(o*sin(4*pi*fin*tt))
  let a5 = sqrt(c5^2 + s5^2)
  let a10 = sqrt(c10^2 + s10^2)
  let out_peak = (vecmax(o) - vecmin(o))/2
  let out_mean = mean(o)*1e3
  let drive = v(fxp) - v(fxn)
  let drive_peak = (vecmax(drive) - vecmin(drive))/2
  let ni = (net_i)[0,$&last]
  let nq = (net_q)[0,$&last]
  let ni_peak = (vecmax(ni) - vecmin(ni))/2
  let nq_peak = (vecmax(nq) - vecmin(nq))/2
  let li = (lim_i)[0,$&last]
  let lq = (lim_q)[0,$&last]
  let li_mean = mean(li)
  let lq_mean = mean(lq)
  let li_min = vecmin(abs(li))
  let lq_min = vecmin(abs(lq))
  let b = (v(bp) - v(bn))[0,$&last]
  let bc5 = 2*mean(b*cos(2*pi*fin*tt))
  let bs5 = 2*mean(b*sin(2*pi*fin*tt))
  let byp5 = sqrt(bc5^2 + bs5^2)*1e3
  let ivccd = -mean(vvcc#branch)*1e3
  let ivddd = -mean(vvdd#branch)*1e3
  let ivccy = -mean(vbyp#branch)*1e3
  set oa5$case = "$&a5"
  set oa10$case = "$&a10"
  set opk$case = "$&out_peak"
  set omean$case = "$&out_mean"
  set drv$case = "$&drive_peak"
  set nip$case = "$&ni_peak"
  set nqp$case = "$&nq_peak"
  set lim$case = "$&li_mean"
  set lqm$case = "$&lq_mean"
  set lin$case = "$&li_min"
  set lqn$case = "$&lq_min"
  set byp$case = "$&byp5"
  set ivcc$case = "$&ivccd"
  set ivdd$case = "$&ivddd"
  set ibyp$case = "$&ivccy"

  * XOR tail headroom
  if $case = 1
    let tail_min = vecmin(v(xdbl.xor_tail))
    set xortail = "$&tail_min"
  end

  * peak voltage across any two terminals of each sg13_lv device
  if $case = 1 or $case = 11
    let vlv_dbl = $vlvd
    let vlv_byp = $vlvb
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(mode))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vbt))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(mode) - v(vbt))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(mode) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vbt) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(mode_b))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(mode_b) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.lim_bias_sink))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.lim_bias_sink) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.follow_p))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.follow_p) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.follow_n))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.follow_n) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_p0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t0) - v(xdbl.trim_iphase_p0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t0) - v(vddd))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t0) - v(xdbl.trim_qphase_p0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_p0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_n0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t0) - v(xdbl.trim_iphase_n0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t0) - v(xdbl.trim_qphase_n0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_n0))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_p1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t1) - v(xdbl.trim_iphase_p1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t1) - v(vddd))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t1) - v(xdbl.trim_qphase_p1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_p1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_n1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t1) - v(xdbl.trim_iphase_n1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t1) - v(xdbl.trim_qphase_n1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_n1))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_p2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t2) - v(xdbl.trim_iphase_p2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t2) - v(vddd))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t2) - v(xdbl.trim_qphase_p2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_p2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_n2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t2) - v(xdbl.trim_iphase_n2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t2) - v(xdbl.trim_qphase_n2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_n2))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_p3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t3) - v(xdbl.trim_iphase_p3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t3) - v(vddd))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t3) - v(xdbl.trim_qphase_p3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_p3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_n3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t3) - v(xdbl.trim_iphase_n3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t3) - v(xdbl.trim_qphase_n3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_n3))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_p4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t4) - v(xdbl.trim_iphase_p4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t4) - v(vddd))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t4) - v(xdbl.trim_qphase_p4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_p4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.trim_iphase_n4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t4) - v(xdbl.trim_iphase_n4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(t4) - v(xdbl.trim_qphase_n4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(vddd) - v(xdbl.trim_qphase_n4))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_i_b))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_src_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_i_b) - v(xdbl.tail_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_i_b) - v(xdbl.tail_src_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_i) - v(xdbl.tail_src_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.hold_tail_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_i) - v(xdbl.hold_tail_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_i) - v(xdbl.tail_src_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.hold_tail_i) - v(xdbl.tail_src_i))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_src_i) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_q_b))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_src_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_q_b) - v(xdbl.tail_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_q_b) - v(xdbl.tail_src_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_q) - v(xdbl.tail_src_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.hold_tail_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_q) - v(xdbl.hold_tail_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(hold_q) - v(xdbl.tail_src_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.hold_tail_q) - v(xdbl.tail_src_q))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.tail_src_q) - v(xdbl.vbt_on))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_gate_p))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_left))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_tail))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_gate_p) - v(xdbl.xor_left))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_gate_p) - v(xdbl.xor_tail))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_left) - v(xdbl.xor_tail))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_gate_n))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_right))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_gate_n) - v(xdbl.xor_right))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_gate_n) - v(xdbl.xor_tail))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.xor_right) - v(xdbl.xor_tail))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.vbt_on) - v(xdbl.xor_tail))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.vbt_on) - v(xdbl.xor_gate_p))))
    let vlv_dbl = up(vlv_dbl, vecmax(abs(v(xdbl.vbt_on) - v(xdbl.xor_gate_n))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(xbyp.gate))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(xbyp.tail))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(xbyp.gate) - v(xbyp.tail))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(vbt))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(xbyp.mode_b))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(vbt) - v(xbyp.gate))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(vbt) - v(xbyp.mode_b))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(xbyp.gate) - v(xbyp.mode_b))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(mode))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(mode) - v(xbyp.gate))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(mode) - v(vdd))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(mode) - v(xbyp.mode_b))))
    let vlv_byp = up(vlv_byp, vecmax(abs(v(vdd) - v(xbyp.mode_b))))
    set vlvd = "$&vlv_dbl"
    set vlvb = "$&vlv_byp"
  end
  destroy all
end

* ------------------------------------------------------------------ summary
let sub_dbc = 20*log10($oa51/$oa101)
echo "drive_peak_v = $drv1"
echo "out_10g_v = $oa101"
echo "out_peak_v = $opk1"
echo "subharmonic_dbc = $&sub_dbc"
echo "lim_i_input_v = $nip1"
echo "lim_q_input_v = $nqp1"

* Crossing shift of one edge is 180 degrees times the duty change. The mean
* step over the whole range is less exposed to the time step than code 128 to 129.
let step_i = abs($lid2 - $lid1)*180
let step_q = abs($lqd2 - $lqd1)*180
let range_i = abs($lid4 - $lid3)*90
let range_q = abs($lqd4 - $lqd3)*90
let range_i_mv = range_i*pi/180*$nip1*1e3
let range_q_mv = range_q*pi/180*$nqp1*1e3
let shift_i = ($lid1 - 0.5)*180
let shift_q = ($lqd1 - 0.5)*180
let mean_i = range_i*2/255
let mean_q = range_q*2/255
let major_i = abs($lid1 - $lid12)*180
let major_q = abs($lqd1 - $lqd12)*180
echo "dac_step_i_deg = $&step_i"
echo "dac_step_q_deg = $&step_q"
echo "dac_mean_step_i_deg = $&mean_i"
echo "dac_mean_step_q_deg = $&mean_q"
echo "dac_major_step_i_deg = $&major_i"
echo "dac_major_step_q_deg = $&major_q"
echo "dac_range_i_deg = $&range_i"
echo "dac_range_q_deg = $&range_q"
echo "dac_range_i_mv = $&range_i_mv"
echo "dac_range_q_mv = $&range_q_mv"
echo "crossing_shift_i_deg = $&shift_i"
echo "crossing_shift_q_deg = $&shift_q"

let span = abs($netphase6 - $netphase5)
let tstep = span/31
echo "iq_phase_deg = $netphase1"
echo "trim_span_deg = $&span"
echo "trim_step_deg = $&tstep"
echo "out_mean_trim0_mv = $omean5"
echo "out_mean_trim31_mv = $omean6"

echo "hold_i_level_code0_v = $lim7"
echo "hold_i_level_code128_v = $lim8"
echo "hold_i_min_abs_v = $lin7"
echo "hold_i_out_5g_v = $oa57"
echo "hold_q_level_code0_v = $lqm9"
echo "hold_q_level_code128_v = $lqm10"
echo "hold_q_min_abs_v = $lqn9"
echo "hold_q_out_5g_v = $oa59"

echo "xor_tail_min_v = $xortail"
echo "ivcc_doubled_ma = $ivcc1"
echo "ivdd_doubled_ma = $ivdd1"
echo "ivcc_bypass_ma = $ivcc11"
echo "ivdd_bypass_ma = $ivdd11"
echo "bypass_ivcc_doubled_ma = $ibyp1"
echo "bypass_ivcc_bypass_ma = $ibyp11"
echo "bypass_leak_5g_mv = $byp1"
echo "bypass_swing_5g_mv = $byp11"
echo "vmax_lv_doubler_v = $vlvd"
echo "vmax_lv_bypass_v = $vlvb"
echo "measure_failures = $failures"
.endc
.end
