doubler testbench
* ------------------------------------------------------------------------------
* doubler.sp    Doubler output, trim, offset DAC and hold at 5 GHz
* ------------------------------------------------------------------------------

.include tt.inc
.include doubler.spice

.param fin=5e9 amp=0.4 ramp=1n
.param trim=16 offi=32 offq=32 holdi=0 holdq=0 doubled=1

* ------------------------------------------------------------------ supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
* The vbt stand-in has its own supply to keep its 100 uA out of the vcc figure.
vbias  vccb  0  {vcc}
ibt    vccb  vbt  100u
xbt    vbt   vbt  0  0  sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ------------------------------------------------------------------ 5 GHz CML stand-in
* The sine amplitude rises over the first nanosecond. A hard start leaves a
* differential charge on the input couplings that decays over several ns.
bsp    srcp  0  v = {vcc-amp/2} + {amp/2}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
bsn    srcn  0  v = {vcc-amp/2} - {amp/2}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
rsp    srcp  inp  200
rsn    srcn  inn  200

* ------------------------------------------------------------------ controls
vmode  mode  0  {vdd*doubled}
vt0    t0    0  {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1    t1    0  {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2    t2    0  {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3    t3    0  {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4    t4    0  {vdd*(floor(trim/16)-2*floor(trim/32))}
voi0   oi0   0  {vdd*(floor(offi/1)-2*floor(offi/2))}
voi1   oi1   0  {vdd*(floor(offi/2)-2*floor(offi/4))}
voi2   oi2   0  {vdd*(floor(offi/4)-2*floor(offi/8))}
voi3   oi3   0  {vdd*(floor(offi/8)-2*floor(offi/16))}
voi4   oi4   0  {vdd*(floor(offi/16)-2*floor(offi/32))}
voi5   oi5   0  {vdd*(floor(offi/32)-2*floor(offi/64))}
voq0   oq0   0  {vdd*(floor(offq/1)-2*floor(offq/2))}
voq1   oq1   0  {vdd*(floor(offq/2)-2*floor(offq/4))}
voq2   oq2   0  {vdd*(floor(offq/4)-2*floor(offq/8))}
voq3   oq3   0  {vdd*(floor(offq/8)-2*floor(offq/16))}
voq4   oq4   0  {vdd*(floor(offq/16)-2*floor(offq/32))}
voq5   oq5   0  {vdd*(floor(offq/32)-2*floor(offq/64))}
vhi    hold_i  0  {vdd*holdi}
vhq    hold_q  0  {vdd*holdq}

* ------------------------------------------------------------------ loads
* Output mux input (20 fF a side) and its wire, comparator mux on the phases.
xmuxp  outp  0  cap_cmim w=3.6u l=3.6u m=1
xmuxn  outn  0  cap_cmim w=3.6u l=3.6u m=1
xwirep outp  0  cparasitic C=10f
xwiren outn  0  cparasitic C=10f
xcmpip ip    0  cparasitic C=5f
xcmpin in    0  cparasitic C=5f
xcmpqp qp    0  cparasitic C=5f
xcmpqn qn    0  cparasitic C=5f

* ------------------------------------------------------------------ device under test
xdut inp inn outp outn ip in qp qn mode t0 t1 t2 t3 t4 oi0 oi1 oi2 oi3 oi4 oi5
+    oq0 oq1 oq2 oq3 oq4 oq5 hold_i hold_q vbt vcc vdd 0 doubler

.options method=trap

.control
set num_threads=1

* Settle 3 ns, then measure over five input periods.
let tsettle = 3e-9
let periods = 5
let fin = 5e9
set failures = 0

* ------------------------------------------------------------------ bypass mode
alterparam doubled=0
reset
op
let ivcc_off = -i(vvcc)*1e6
let ivdd_off = -i(vvdd)*1e6
echo "ivcc_bypass_ua = $&ivcc_off"
echo "ivdd_bypass_ua = $&ivdd_off"
alterparam doubled=1
reset
op
let ifollow = (@q.xdut.xqfollow_p.qnpn13g2[ic] + @q.xdut.xqfollow_n.qnpn13g2[ic])*1e3
echo "ifollow_ma = $&ifollow"

* ------------------------------------------------------------------ cases
* 1 nominal, 2 trim 0, 3 trim 31, 4 offsets 31, 5 offsets 0 and 63,
* 6 offsets 63 and 0, 7 hold_i, 8 hold_q, 9 hold_i with Q offset 31,
* 10 hold_q with I offset 31
foreach case 1 2 3 4 5 6 7 8 9 10
  alterparam trim=16
  alterparam offi=32
  alterparam offq=32
  alterparam holdi=0
  alterparam holdq=0
  if $case = 2
    alterparam trim=0
  end
  if $case = 3
    alterparam trim=31
  end
  if $case = 4
    alterparam offi=31
    alterparam offq=31
  end
  if $case = 5
    alterparam offi=0
    alterparam offq=63
  end
  if $case = 6
    alterparam offi=63
    alterparam offq=0
  end
  if $case = 7
    alterparam holdi=1
  end
  if $case = 8
    alterparam holdq=1
  end
  if $case = 9
    alterparam holdi=1
    alterparam offq=31
  end
  if $case = 10
    alterparam holdq=1
    alterparam offi=31
  end
  reset
  let tstop = tsettle + periods/fin
  tran 0.25p $&tstop $&tsettle 1p

  * crossings of the phases and limiter outputs
  let net_i = v(xdut.iphase_p) - v(xdut.iphase_n)
  let net_q = v(xdut.qphase_p) - v(xdut.qphase_n)
  let lim_i = v(ip) - v(in)
  let lim_q = v(qp) - v(qn)
  let ni_peak = vecmax(net_i)
  let nq_peak = vecmax(net_q)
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
  let li_duty = 0.5
  let lq_duty = 0.5
  let lim_phase = 0
  if $case ne 7 and $case ne 9
    let edge#li_rise = -1
    let edge#li_fall = -1
    meas tran edge#li_rise when lim_i=0 rise=2
    meas tran edge#li_fall when lim_i=0 fall=1 td=$&edge#li_rise
    if edge#li_rise < 0 or edge#li_fall < 0
      let failed = $failures + 1
    set failures = "$&failed"
    end
    let li_duty = (edge#li_fall - edge#li_rise)*fin
  end
  if $case ne 8 and $case ne 10
    let edge#lq_rise = -1
    let edge#lq_fall = -1
    meas tran edge#lq_rise when lim_q=0 rise=2
    meas tran edge#lq_fall when lim_q=0 fall=1 td=$&edge#lq_rise
    if edge#lq_rise < 0 or edge#lq_fall < 0
      let failed = $failures + 1
    set failures = "$&failed"
    end
    let lq_duty = (edge#lq_fall - edge#lq_rise)*fin
  end
  if $case < 7
    let edge#lq_lead = -1
    let tdq = edge#li_rise - 0.75/fin
    meas tran edge#lq_lead when lim_q=0 rise=1 td=$&tdq
    if edge#lq_lead < 0
      let failed = $failures + 1
    set failures = "$&failed"
    end
    let lim_phase = (edge#li_rise - edge#lq_lead)*fin*360
  end

  set netphase$case = "$&net_phase"
  set limphase$case = "$&lim_phase"
  set lid$case = "$&li_duty"
  set lqd$case = "$&lq_duty"
  set nip$case = "$&ni_peak"
  set nqp$case = "$&nq_peak"

  * coherent DFT of the output over whole input periods
  linearize v(outp) v(outn) v(ip) v(in) v(qp) v(qn) vvcc#branch vvdd#branch
  let ivcc = -mean(vvcc#branch)*1e3
  let ivdd = -mean(vvdd#branch)*1e3
  let out = v(outp) - v(outn)
  let last = length(out) - 2
  let o = out[0,$&last]
  let tt = time[0,$&last]
  let c5 = 2*mean(o*cos(2*pi*fin*tt))
  let s5 = 2*mean(o*sin(2*pi*fin*tt))
  let c10 = 2*mean(o*cos(4*pi*fin*tt))
  let s10 = 2*mean(o*sin(4*pi*fin*tt))
  let a5 = sqrt(c5^2 + s5^2)
  let a10 = sqrt(c10^2 + s10^2)
  let out_peak = (vecmax(o) - vecmin(o))/2
  let out_mean = mean(o)*1e3
  let sub_dbc = 20*log10(a5/a10)
  let high = o gt 0
  let out_duty = mean(high)*100
  let out_cm = mean(v(outp) + v(outn))/2
  let li_cm = mean(v(ip) + v(in))/2
  let lq_cm = mean(v(qp) + v(qn))/2
  let li_peak = (vecmax(v(ip) - v(in)) - vecmin(v(ip) - v(in)))/2
  let lq_peak = (vecmax(v(qp) - v(qn)) - vecmin(v(qp) - v(qn)))/2

  * store for the summary
  set ivcc$case = "$&ivcc"
  set ivdd$case = "$&ivdd"
  set opk$case = "$&out_peak"
  set oa5$case = "$&a5"
  set oa10$case = "$&a10"
  set osub$case = "$&sub_dbc"
  set omean$case = "$&out_mean"
  set oduty$case = "$&out_duty"
  set ocm$case = "$&out_cm"
  set licm$case = "$&li_cm"
  set lqcm$case = "$&lq_cm"
  set lipk$case = "$&li_peak"
  set lqpk$case = "$&lq_peak"
  destroy all
end

* ------------------------------------------------------------------ summary
echo "out_peak_v = $opk1"
echo "out_10g_v = $oa101"
echo "out_mean_mv = $omean1"
echo "out_duty_pct = $oduty1"
echo "out_cm_v = $ocm1"
echo "lim_i_cm_v = $licm1"
echo "lim_q_cm_v = $lqcm1"
echo "lim_i_peak_v = $lipk1"
echo "lim_q_peak_v = $lqpk1"
echo "subharmonic_dbc = $osub1"
echo "ivcc_ma = $ivcc1"
echo "ivdd_ma = $ivdd1"
echo "iq_phase_deg = $netphase1"
echo "iq_phase_trim0_deg = $netphase2"
echo "iq_phase_trim31_deg = $netphase3"
echo "iq_phase_limiter_deg = $limphase1"
echo "iq_phase_limiter_trim0_deg = $limphase2"
echo "iq_phase_limiter_trim31_deg = $limphase3"
echo "out_mean_trim0_mv = $omean2"
echo "out_mean_trim31_mv = $omean3"
echo "i_amplitude_v = $nip1"
echo "q_amplitude_v = $nqp1"

* Crossing shift of one edge is 180 degrees times the duty change.
let step_i = ($lid4 - $lid1)*180
let step_q = ($lqd4 - $lqd1)*180
let range_i = ($lid5 - $lid6)*180
let range_q = ($lqd6 - $lqd5)*180
let step_i_mv = step_i*pi/180*$nip1*1e3
let step_q_mv = step_q*pi/180*$nqp1*1e3
let range_i_mv = range_i*pi/180*$nip1*1e3
let range_q_mv = range_q*pi/180*$nqp1*1e3
let shift_i = ($lid1 - 0.5)*180
let shift_q = ($lqd1 - 0.5)*180
echo "dac_step_i_deg = $&step_i"
echo "dac_step_q_deg = $&step_q"
echo "dac_step_i_mv = $&step_i_mv"
echo "dac_step_q_mv = $&step_q_mv"
echo "dac_range_i_deg = $&range_i"
echo "dac_range_q_deg = $&range_q"
echo "dac_range_i_mv = $&range_i_mv"
echo "dac_range_q_mv = $&range_q_mv"
echo "crossing_shift_i_deg = $&shift_i"
echo "crossing_shift_q_deg = $&shift_q"
echo "hold_i_peak_v = $opk7"
echo "hold_i_5g_v = $oa57"
echo "hold_i_10g_v = $oa107"
echo "hold_q_peak_v = $opk8"
echo "hold_q_5g_v = $oa58"
echo "hold_q_10g_v = $oa108"

* Averaged XOR output per offset code while the other path is held.
let cal_i = $omean10 - $omean8
let cal_q = $omean9 - $omean7
echo "hold_q_mv_per_i_code = $&cal_i"
echo "hold_i_mv_per_q_code = $&cal_q"
echo "measure_failures = $failures"
.endc
.end
