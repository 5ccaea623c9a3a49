loop_va testbench
* ------------------------------------------------------------------------------
* loop_va.sp    Behavioural oscillator and divider around the transistor pump
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include behav/fbdiv_va.sp
.include bias.spice
.include pfd.spice
.include cp.spice
.include lpf.spice

.param vlock = 0.62
.param tref  = 1

* ---------------------------------------------------------------- supplies and reference
vvcc  vcc  0 {vcc}
vvdd  vdd  0 {vdd}
vref  refs 0 pulse(0 {vdd} {tref} 40p 40p 1.96n 4n)
rref  refs ref 100
cref  ref  0 5f
vpre  preset 0 0

* ---------------------------------------------------------------- loop
xbias vbt iref_cp vpreset vcc vdd 0 bias
xpfd  ref fb up up_b dn dn_b dirty_ref dirty_fb vdd 0 pfd
xcp   up up_b dn dn_b preset iref_cp vpreset cpout vdd 0 cp
xlpf  cpout vtune 0 lpf
nvco  lp ln vtune vcc 0 vco_va_model
.model vco_va_model vco_va f0=5e9 kvco=150e6 v0=0.6
xdiv  lp ln fb vdd 0 fbdiv_va delay=300p

* varactor load on vtune stands in the lpf's C3 share
rloadp lp vcc 10k
rloadn ln vcc 10k

.ic v(vtune)={vlock} v(cpout)={vlock} v(xlpf.zero)={vlock}

.control
pre_osdi ../../build/osdi/vco_va.osdi
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(fb) v(lp) v(ln) v(vtune) v(cpout)

tran 5p 12n 0 5p
let tfb = 0
meas tran tfb when v(fb)=0.6 rise=2
if tfb < 1n
  echo "no feedback edge in the first run"
  quit 1
end
let tfirst = tfb - 100e-12
alterparam tref = $&tfirst
reset
tran 5p 1.6u 0 5p
wrdata loop_va.txt v(ref) v(fb) v(lp) v(ln) v(vtune) v(cpout)
rusage trantime tranpoints
.endc
.end
