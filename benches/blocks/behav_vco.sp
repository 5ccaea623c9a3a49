behav_vco testbench
* ------------------------------------------------------------------------------
* behav_vco.sp    Tuning curve of the behavioural oscillator
* ------------------------------------------------------------------------------

.include tt.inc

vvcc   vcc    0  {vcc}
vvss   vss    0  0
vtune  vtune  0  0.6

nvco   outp outn vtune vcc vss  vco_va_model
.model vco_va_model vco_va f0=5e9 kvco=150e6 v0=0.6

* next-stage load
rloadp outp   vcc  10k
rloadn outn   vcc  10k
cloadp outp   0    20f
cloadn outn   0    20f

.control
pre_osdi ../../build/osdi/vco_va.osdi
set num_threads=1

* ---------------------------------------------------------------- tuning points
* Trapezoidal integration of the state equations reads about (w*h)^2/12 slow,
* so 100 steps a cycle keep that bias near 3e-4.
let tune = vector(3)
let tune[0] = 0.3
let tune[1] = 0.6
let tune[2] = 0.9
let freqs = vector(3)
foreach index 0 1 2
  let point = tune[$index]
  alter vtune dc = $&point
  tran 2p 12n 0 2p
  let vdiff = v(outp) - v(outn)
  meas tran start when vdiff=0 rise=11
  meas tran stop  when vdiff=0 rise=51
  meas tran high  max v(outp) from=4n to=12n
  meas tran low   min v(outp) from=4n to=12n
  let freq = 40 / (stop - start)
  let swing = high - low
  let cm = (high + low) / 2
  let label = point * 1000
  echo "vco_f_$&label = $&freq"
  echo "vco_swing_$&label = $&swing"
  echo "vco_cm_$&label = $&cm"
  let const.freqs[$index] = freq
end

* ---------------------------------------------------------------- coarse steps
alter vtune dc = 0.6
tran 4p 12n 0 4p
let vdiff = v(outp) - v(outn)
meas tran start when vdiff=0 rise=11
meas tran stop  when vdiff=0 rise=51
let freq = 40 / (stop - start)
echo "vco_f_600_coarse = $&freq"

* ---------------------------------------------------------------- gain
setplot const
let gain = (freqs[2] - freqs[0]) / (tune[2] - tune[0])
echo "vco_kvco = $&gain"
.endc

.end
