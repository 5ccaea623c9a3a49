doubler_trim testbench
* ------------------------------------------------------------------------------
* doubler_trim.sp    Quadrature trim sweep of the doubler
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

* Settle 3 ns, then measure over three input periods.
let tsettle = 3e-9
let periods = 3
let fin = 5e9
set failures = 0

foreach code 0 4 8 12 16 20 24 28 31
  alterparam trim=$code
  reset
  let tstop = tsettle + periods/fin
  tran 0.25p $&tstop $&tsettle 1p

  let net_i = v(xdut.iphase_p) - v(xdut.iphase_n)
  let net_q = v(xdut.qphase_p) - v(xdut.qphase_n)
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

  linearize v(outp) v(outn)
  let out = v(outp) - v(outn)
  let last = length(out) - 2
  let o = out[0,$&last]
  let out_mean = mean(o)*1e3
  echo "iq_phase_deg_$code = $phase"
  echo "out_mean_mv_$code = $&out_mean"
  destroy all
end
echo "measure_failures = $failures"
.endc
.end
