* cycles.sp    Ten reference cycles on transistors, started in lock
* ------------------------------------------------------------------------------

.include spice/core.sp
.include benches/controls.inc

* ---------------------------------------------------------------- preset state
* band and vlock come from the vco bench at tt; mode and tref are altered below
.param band   = 16
.param vlock  = 0.6
.param mode   = 1
.param tref   = 1

* ---------------------------------------------------------------- supplies and reference
vcc   vcc  0 {vcc}
vdd   vdd  0 {vdd}
vref  refs 0 pulse(0 {vdd} {tref} 40p 40p 1.96n 4n)
rref  refs ref 100
cref  ref  0 5f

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

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(ref) v(xcore.fb) v(xcore.lp) v(xcore.ln) v(xcore.vtune) v(xcore.cpout) i(vcc) i(vdd)

foreach modeval 1 0
  alterparam mode = $modeval
  alterparam tref = 1
  reset

* first feedback edge with the reference held low
  tran 2p 40n
  let tfb = 0
  meas tran tfb when v(xcore.fb)=v(vhalf) rise=2
  if tfb < 1n
    echo "no feedback edge in the first run"
    quit 1
  end
  set tfbval = "$&tfb"

* ten reference cycles with the reference leading, then lagging, by 100 ps
  foreach shift -100e-12 100e-12
    let tfirst = $tfbval + $shift
    let tend = tfirst + 41e-9
    alterparam tref = $&tfirst
    reset
    tran 2p $&tend
    if $shift < 0
      wrdata cycles_{$modeval}_lead.txt v(ref) v(xcore.fb) v(xcore.lp) v(xcore.ln) v(xcore.cpout) i(vcc) i(vdd)
    else
      wrdata cycles_{$modeval}_lag.txt v(ref) v(xcore.fb) v(xcore.lp) v(xcore.ln) v(xcore.cpout) i(vcc) i(vdd)
    end
    rusage trantime tranpoints
  end
end
.endc
.end
