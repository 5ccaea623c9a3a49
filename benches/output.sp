output testbench
* ------------------------------------------------------------------------------
* output.sp    10 GHz swing of the IP's output, outbuf driven by the doubler
* ------------------------------------------------------------------------------

.param fin=5e9 tank=0.207 rtank=125 ramp=1n

* ---------------------------------------------------------------- supplies and bias
vvcc   vcc   0  {vcc}
vvdd   vdd   0  {vdd}
vbias  vccb  0  {vcc}
ibt    vccb  vbt  100u
xbt    vbt   vbt  0  0  sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ---------------------------------------------------------------- tank stand-in
* The oscillator's settled swing at tt (0.207 V a side) behind half the tank's
* 250 ohm, ramped over 1 ns so that the input couplings start uncharged. The
* same swing is used at every corner.
bsp    tankp0  0  v = {vcc} + {tank}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
bsn    tankn0  0  v = {vcc} - {tank}*sin(2*pi*{fin}*time)*(time < {ramp} ? 0.5-0.5*cos(pi*time/{ramp}) : 1)
rtp    tankp0  tankp  {rtank}
rtn    tankn0  tankn  {rtank}

* ---------------------------------------------------------------- controls at mid codes
* Trim 16 and both offsets at 128 (bit 7 set), doubled mode, no hold.
vhi    hi    0  {vdd}
vlo    lo    0  0

* ---------------------------------------------------------------- cells as in the core
xbuf   tankp tankn fxp fxn vbt vcc 0 vcobuf
xdbl   fxp fxn dp dn hi lo lo lo lo lo hi lo lo lo lo lo lo lo hi
+      lo lo lo lo lo lo lo hi lo hi lo hi vbt vcc vdd 0 doubler
xbyp   fxp fxn bp bn hi vbt vcc vdd 0 bypass
xout   dp dn bp bn hi outp outn vbt vcc vdd 0 outbuf
cadcp  outp  0  200f
cadcn  outn  0  200f

.options method=trap

.control
set num_threads=1

* Settle 2 ns from the ramp, then take the 10 GHz tone over four input periods.
let fin = 5e9
let tstop = 2e-9 + 4/fin
tran 0.5p $&tstop 2e-9 0.5p
linearize
let last = length(time) - 2
let phase = 2*pi*fin*time[0,$&last]
let out = (v(outp) - v(outn))[0,$&last]
let in = (v(dp) - v(dn))[0,$&last]
let a10 = 2*sqrt(mean(out*cos(2*phase))^2 + mean(out*sin(2*phase))^2)
let a5 = 2*sqrt(mean(out*cos(phase))^2 + mean(out*sin(phase))^2)
let d10 = 2*sqrt(mean(in*cos(2*phase))^2 + mean(in*sin(2*phase))^2)
if a10 < 1e-3
  echo "error: no 10 GHz tone at the output"
  quit 1
end
let swing = 1000*a10
let drive = 1000*d10
let spur = 20*log10((a5 + 1e-12)/a10)
let ivcc = -1000*mean(vvcc#branch)
echo "swing_10g_mv = $&swing"
echo "outbuf_input_10g_mv = $&drive"
echo "subharmonic_dbc = $&spur"
echo "i_vcc_ma = $&ivcc"
.endc
.end
