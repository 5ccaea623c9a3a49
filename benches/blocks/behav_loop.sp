behav_loop testbench
* ------------------------------------------------------------------------------
* behav_loop.sp    Behavioural oscillator into the behavioural divider
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include behav/fbdiv_va.sp

vvcc   vcc    0  {vcc}
vvdd   vdd    0  {vdd}
vvss   vss    0  0
vtune  vtune  0  0.6

* oscillator and divider
nvco   outp outn vtune vcc vss  vco_va_model
.model vco_va_model vco_va f0=5e9 kvco=150e6 v0=0.6
xdiv   outp outn fb vdd vss  fbdiv_va delay=100p

* next-stage loads
rloadp outp   vcc  10k
rloadn outn   vcc  10k
cloadp outp   0    20f
cloadn outn   0    20f
xpfd   q qb fb vdd vdd vdd vss  sg13g2_dfrbp_1

.control
pre_osdi ../../build/osdi/vco_va.osdi
set num_threads=1
tran 2p 30n 0 2p

* ---------------------------------------------------------------- oscillator
let vdiff = v(outp) - v(outn)
meas tran oscstart when vdiff=0 rise=21
meas tran oscstop  when vdiff=0 rise=121
let freq = 100 / (oscstop - oscstart)

* ---------------------------------------------------------------- feedback
meas tran fbstart  when v(fb)=0.6 rise=2
meas tran fbstop   when v(fb)=0.6 rise=7
meas tran fbfall   when v(fb)=0.6 fall=2
meas tran fbhigh   max v(fb) from=10n to=30n
meas tran fblow    min v(fb) from=10n to=30n
let period = (fbstop - fbstart) / 5
let ratio = period * freq
let duty = (fbfall - fbstart) / period

* edge delay from the oscillator edge that sets the feedback edge
let window = fbstop - 150p
meas tran oscedge when vdiff=0 rise=1 td=$&window
let delay = fbstop - oscedge

echo "loop_vco_f = $&freq"
echo "loop_fb_period = $&period"
echo "loop_ratio = $&ratio"
echo "loop_fb_duty = $&duty"
echo "loop_fb_high = $&fbhigh"
echo "loop_fb_low = $&fblow"
echo "loop_fb_delay = $&delay"
.endc

.end
