doubler_quadrature testbench
* ------------------------------------------------------------------------------
* doubler_quadrature.sp    I-Q phase spread from passive mismatch
* ------------------------------------------------------------------------------

* The kit draws a new mismatch of every rppd and cap_cmim at each mc_source;
* transistors stay nominal.
.include tt_mismatch.inc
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
set samples = 0
set phase_sum = 0
set square_sum = 0
set phase_min = 1000
set phase_max = -1000

* ------------------------------------------------------------------ samples
* setseed fixes each sample, and mc_source reloads the circuit with new draws.
foreach seed 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25
  setseed $seed
  mc_source
  let tstop = tsettle + periods/fin
  tran 0.5p $&tstop $&tsettle 0.5p
  if length(time) < 100
    let failed = $failures + 1
    set failures = "$&failed"
  end

  * 5 GHz phase of each limiter input from a coherent DFT, I later than Q
  let iq = -1000
  linearize
  let last = length(time) - 2
  let w = 2*pi*fin*time[0,$&last]
  let ni = (v(xdbl.iphase_p) - v(xdbl.iphase_n))[0,$&last]
  let nq = (v(xdbl.qphase_p) - v(xdbl.qphase_n))[0,$&last]
  let ci = mean(ni*cos(w))
  let si = mean(ni*sin(w))
  let cq = mean(nq*cos(w))
  let sq = mean(nq*sin(w))
  let phase_i = 180/pi*atan(si/ci) + 180*(ci lt 0)
  let phase_q = 180/pi*atan(sq/cq) + 180*(cq lt 0)
  let iq = phase_i - phase_q
  let iq = iq - 360*(iq gt 180) + 360*(iq le -180)
  let out_mean = mean((v(dp) - v(dn))[0,$&last])*1e3
  if iq < -360
    let failed = $failures + 1
    set failures = "$&failed"
  end
  echo "iq_phase_deg_$seed = $&iq"
  echo "out_mean_mv_$seed = $&out_mean"

  * sums taken about the first sample, to keep the digits of the spread
  if $samples = 0
    set reference = "$&iq"
  end
  let deviation = iq - $reference
  let count = $samples + 1
  let total = $phase_sum + deviation
  let squares = $square_sum + deviation^2
  let least = $phase_min + (iq - $phase_min)*(iq lt $phase_min)
  let most = $phase_max + (iq - $phase_max)*(iq gt $phase_max)
  set samples = "$&count"
  set phase_sum = "$&total"
  set square_sum = "$&squares"
  set phase_min = "$&least"
  set phase_max = "$&most"
  destroy all
end

* ------------------------------------------------------------------ spread
let n = $samples
let shift = $phase_sum/n
let average = $reference + shift
let sigma = sqrt(($square_sum - n*shift^2)/(n - 1))
let four_sigma = 4*sigma
echo "samples = $samples"
echo "iq_phase_mean_deg = $&average"
echo "iq_phase_min_deg = $phase_min"
echo "iq_phase_max_deg = $phase_max"
echo "iq_phase_sigma_deg = $&sigma"
echo "iq_phase_4sigma_deg = $&four_sigma"
echo "measure_failures = $failures"
.endc
.end
