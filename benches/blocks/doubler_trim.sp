doubler_trim testbench
* ------------------------------------------------------------------------------
* doubler_trim.sp    Quadrature trim sweep of the doubler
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

* Settle 2 ns from the ramp, then measure over four input periods.
let tsettle = 2e-9
let periods = 4
let fin = 5e9
set failures = 0

set zero = -1
set last_mean = 0
set last_code = 0
foreach code 0 4 8 12 16 20 24 28 31
  alterparam trim=$code
  reset
  let tstop = tsettle + periods/fin
  tran 0.5p $&tstop $&tsettle 0.5p

  let net_i = v(xdbl.iphase_p) - v(xdbl.iphase_n)
  let net_q = v(xdbl.qphase_p) - v(xdbl.qphase_n)
  let edge#ni_rise = -1
  let edge#nq_rise = -1
  meas tran edge#ni_rise when net_i=0 rise=2
  let tdq = edge#ni_rise - 0.75/fin
  meas tran edge#nq_rise when net_q=0 rise=1 td=$&tdq
  if edge#ni_rise < 0 or edge#nq_rise < 0
    let failed = $failures + 1
    set failures = "$&failed"
  end
  let net_phase = (edge#ni_rise - edge#nq_rise)*fin*360
  set phase = "$&net_phase"

  linearize
  let last = length(time) - 2
  let o = (v(dp) - v(dn))[0,$&last]
  let out_mean = mean(o)*1e3
  echo "iq_phase_deg_$code = $phase"
  echo "out_mean_mv_$code = $&out_mean"

  * zero of the averaged XOR output, linear between neighbouring codes
  if $code > 0 and $zero < 0 and $last_mean*out_mean le 0
    let crossing = $last_code + ($code - $last_code)*$last_mean/($last_mean - out_mean)
    set zero = "$&crossing"
  end
  set last_mean = "$&out_mean"
  set last_code = $code
  destroy all
end
if $zero < 0
  echo "error: the averaged XOR output does not cross zero over the trim range"
  let failed = $failures + 1
  set failures = "$&failed"
end
echo "xor_zero_code = $zero"
echo "measure_failures = $failures"
.endc
.end
