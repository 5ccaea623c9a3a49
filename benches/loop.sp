* loop.sp    Whole transistor loop from preset codes
* ------------------------------------------------------------------------------

.include spice/core.sp
.include benches/controls.inc

* ---------------------------------------------------------------- preset state
* Band 16 puts 5.00 GHz near the preset voltage in the core at tt. The filter
* starts at vpreset, and the pump is held in preset for 40 ns, because the supply
* ramp kicks vtune through the varactor. tref is set from the first run.
.param band   = 16
.param vlock  = 0.45
.param mode   = 1
.param tref   = 1
.param trel   = {tref + 1.5n}

* ---------------------------------------------------------------- supplies and reference
* Supplies ramp up over 3 ns, because the core has no direct operating point at
* full supply. The pump stays in preset until just after the first reference
* edge, so the PFD's power-up state pumps no charge.
vcc   vcc    0 pwl(0 0 3n {vcc})
vdd   vdd    0 pwl(0 0 3n {vdd})
vpre  preset 0 pwl(0 {vdd} {trel} {vdd} {trel + 50p} 0)
vref  refs   0 pulse(0 {vdd} {tref} 40p 40p 1.96n 4n)
rref  refs   ref 100
cref  ref    0 5f

* ---------------------------------------------------------------- dut
xcore ref out_p out_n
+ b0 b1 b2 b3 b4 t0 t1 t2 t3 t4
+ oi0 oi1 oi2 oi3 oi4 oi5 oq0 oq1 oq2 oq3 oq4 oq5 hold_i hold_q
+ mode preset p0 p1
+ fc_en fc_clr fc_q0 fc_q1 fc_q2 fc_q3 fc_q4 fc_q5 fc_q6 fc_q7 fc_q8 fc_q9
+ dc_sel_i dc_sel_q dc_swap dc_clk dc_dec dirty_ref dirty_fb
+ vcc vdd 0 core

* ADC clock-input load
cload_p out_p 0 200f
cload_n out_n 0 200f

.ic v(xcore.vtune)={vlock} v(xcore.cpout)={vlock} v(xcore.xlpf.zero)={vlock}

* The pump's sink gate sits on a 3.75 pF hold capacitor that takes about 0.5 us
* to charge after power-up, well inside the 5 us of start-up and band search
* but far beyond this run. It starts at its settled value (0.60 V at tt).
.ic v(xcore.xcp.ngr)=0.6

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(xcore.fb) v(xcore.lp) v(xcore.ln) v(xcore.vtune) v(xcore.cpout) v(vhalf) i(vcc) i(vdd)

* first feedback edge once the oscillator runs, reference held low
tran 5p 50n 0 5p
let tfb = 0
meas tran tfb when v(xcore.fb)=v(vhalf) rise=1 td=40n
if tfb < 40n
  echo "no feedback edge in the first run"
  quit 1
end
let tfirst = tfb - 100e-12
alterparam tref = $&tfirst
reset

* closed loop from the first reference edge
tran 5p 1.2u 0 5p
wrdata loop.txt v(ref) v(xcore.fb) v(xcore.lp) v(xcore.ln) v(xcore.vtune) i(vcc) i(vdd)
rusage trantime traniter tranpoints
.endc
.end
