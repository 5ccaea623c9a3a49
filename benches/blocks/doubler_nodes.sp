doubler_nodes testbench
* ------------------------------------------------------------------------------
* doubler_nodes.sp    Swing and phase along the doubler's 10 GHz path
* ------------------------------------------------------------------------------

.include tt.inc
.include vcobuf.spice
.include doubler.spice
.include bypass.spice
.include outbuf.spice

.param fin=5e9 tank=0.207 rtank=125 ramp=1n
.param trim=16 offi=128 offq=128

* ------------------------------------------------------------------ supplies and bias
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
bsp    tankp0  0  v = {vcc} + {tank}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
bsn    tankn0  0  v = {vcc} - {tank}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
rtp    tankp0  tankp  {rtank}
rtn    tankn0  tankn  {rtank}

* ------------------------------------------------------------------ controls
vmode  mode    0  {vdd}
vmodeb mode_b  0  0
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
vhi    hold_i    0  0
vhib   hold_i_b  0  {vdd}
vhq    hold_q    0  0
vhqb   hold_q_b  0  {vdd}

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
let fin = 5e9
let tsettle = 2e-9
let tstop = tsettle + 4/fin
tran 0.5p $&tstop $&tsettle 0.5p
linearize
let last = length(time) - 2
let tt = time[0,$&last]
let w = 2*pi*fin*tt

* ------------------------------------------------------------------ node probes
* Amplitude of the 5 GHz and 10 GHz tones and the 5 GHz phase of each
* differential node, from a coherent DFT over four input periods.
foreach probe 1 2 3 4 5 6 7 8 9
  if $probe = 1
    set label = net_i
    let d = (v(xdbl.iphase_p) - v(xdbl.iphase_n))[0,$&last]
  end
  if $probe = 2
    set label = net_q
    let d = (v(xdbl.qphase_p) - v(xdbl.qphase_n))[0,$&last]
  end
  if $probe = 3
    set label = lim_i
    let d = (v(xdbl.lim_ip) - v(xdbl.lim_in))[0,$&last]
  end
  if $probe = 4
    set label = lim_q
    let d = (v(xdbl.lim_qp) - v(xdbl.lim_qn))[0,$&last]
  end
  if $probe = 5
    set label = quad
    let d = (v(xdbl.quad_p) - v(xdbl.quad_n))[0,$&last]
  end
  if $probe = 6
    set label = gate
    let d = (v(xdbl.xor_gate_p) - v(xdbl.xor_gate_n))[0,$&last]
  end
  if $probe = 7
    set label = out
    let d = (v(dp) - v(dn))[0,$&last]
  end
  if $probe = 8
    set label = adc
    let d = (v(outp) - v(outn))[0,$&last]
  end
  if $probe = 9
    set label = drive
    let d = (v(fxp) - v(fxn))[0,$&last]
  end
  let c5 = 2*mean(d*cos(w))
  let s5 = 2*mean(d*sin(w))
  let c10 = 2*mean(d*cos(2*w))
  let s10 = 2*mean(d*sin(2*w))
  let a5 = sqrt(c5^2 + s5^2)
  let a10 = sqrt(c10^2 + s10^2)
  let ph5 = 180/pi*atan(s5/c5) + 180*(c5 lt 0)
  let pk = (vecmax(d) - vecmin(d))/2
  echo "$label: a5_v = $&a5 a10_v = $&a10 peak_v = $&pk phase5_deg = $&ph5"
end

* XOR tail and lower-pair drain voltages against the headroom rule
let vtail = vecmin(v(xdbl.xor_tail)[0,$&last])
let vleft = vecmin(v(xdbl.xor_left)[0,$&last])
let vgate_cm = mean((v(xdbl.xor_gate_p) + v(xdbl.xor_gate_n))[0,$&last])/2
let vquad_cm = mean((v(xdbl.quad_p) + v(xdbl.quad_n))[0,$&last])/2
let vout_cm = mean((v(dp) + v(dn))[0,$&last])/2
let ivcc = -mean(vvcc#branch)*1e3
let out_mean = mean((v(dp) - v(dn))[0,$&last])*1e3
echo "xor_tail_min_v = $&vtail"
echo "xor_left_min_v = $&vleft"
echo "gate_cm_v = $&vgate_cm"
echo "quad_cm_v = $&vquad_cm"
echo "out_cm_v = $&vout_cm"
echo "ivcc_ma = $&ivcc"
echo "out_mean_mv = $&out_mean"
.endc
.end
