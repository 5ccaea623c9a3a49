* pfd.sp    Phase detector sweep and lock sample testbench
* ------------------------------------------------------------------------------
* lead is the time by which ref leads fb, so a positive lead gives UP pulses.

.include tt.inc
.include sg13g2_stdcell.spice
.include pfd.spice
.include cp.spice

.param lead=0 period=4n edge=30p start=1n

* ------------------------------------------------------------------ supplies
vdd    vdd  0 {vdd}
vddx   vddx 0 {vdd}

* ------------------------------------------------------------------ clock drivers
* Kit inverters give both clocks real edges and a real source impedance.
vrefin refin 0 pulse({vdd} 0 {start} {edge} {edge} {period/2} {period})
vfbin  fbin  0 pulse({vdd} 0 {start+lead} {edge} {edge} {period/2} {period})
xdref  ref refin vddx 0 sg13g2_inv_2
xdfb   fb  fbin  vddx 0 sg13g2_inv_2

* ------------------------------------------------------------------ device under test
xpfd   ref fb up up_b dn dn_b dirty_ref dirty_fb vdd 0 pfd

* ------------------------------------------------------------------ loads
* The pump with its bias stand-ins and the output held at mid-range, and a
* logic input on each lock sample.
iref   iref_cp 0 100u
vpre   vpreset 0 0.6
vhold  out 0 0.6
xcp    up up_b dn dn_b 0 iref_cp vpreset out vddx 0 cp
xlr    dirty_ref_in dirty_ref vddx 0 sg13g2_inv_1
xlf    dirty_fb_in  dirty_fb  vddx 0 sg13g2_inv_1

.control
set num_threads=1

* ------------------------------------------------------------------ phase sweep
* Pulses are read around the second reference edge (5 ns). The lock samples
* are read at the end, from the edges at 5 ns.
foreach lp -1000 -300 -200 -100 -10 0 10 100 200 300 1000
  alterparam lead = {$lp*1e-12}
  reset
  tran 10p 9.5n
  meas tran up_rise when v(up)=0.6 rise=1 td=3.5n
  meas tran up_fall when v(up)=0.6 fall=1 td=3.5n
  meas tran dn_rise when v(dn)=0.6 rise=1 td=3.5n
  meas tran dn_fall when v(dn)=0.6 fall=1 td=3.5n
  let up_ps = (up_fall - up_rise)*1e12
  let dn_ps = (dn_fall - dn_rise)*1e12
  let last  = length(time) - 1
  let dref  = 0
  let dfb   = 0
  if v(dirty_ref)[last] > 0.6
    let dref = 1
  end
  if v(dirty_fb)[last] > 0.6
    let dfb = 1
  end
  let tag   = abs($lp)
  if $lp < 0
    set name = "m$&tag"
  else
    set name = "p$&tag"
  end
  echo "up_ps_lead_$name = $&up_ps"
  echo "dn_ps_lead_$name = $&dn_ps"
  echo "dirty_ref_lead_$name = $&dref"
  echo "dirty_fb_lead_$name = $&dfb"
  if $lp = -1000
    meas tran hold_low min v(dirty_fb) from=6.5n to=9.5n
    echo "dirty_fb_hold_min_v = $&hold_low"
  end

  * The lock margin is taken at the latch node, against the mid-rail
  * crossing of the sample clock. The dirty flags over the sweep show where
  * a phase error starts to read dirty.
  if $lp = 0
    meas tran q_set   when v(xpfd.qu)=0.6 rise=1 td=3.5n
    meas tran rst_on  when v(xpfd.rst_b)=0.6 fall=1 td=3.5n
    meas tran rst_off when v(xpfd.rst_b)=0.6 rise=1 td=3.5n
    meas tran clear_u when v(xpfd.qu)=0.6 fall=1 td=3.5n
    meas tran clear_d when v(xpfd.qd)=0.6 fall=1 td=3.5n
    meas tran open    when v(xpfd.ref_x)=0.6 rise=1 td=5.05n
    let clear = max(clear_u, clear_d)
    meas tran sample  when v(xpfd.ref_sample)=0.6 rise=1 td=3.5n
    meas tran edge5   when v(ref)=0.6 rise=1 td=3.5n
    meas tran upb_fall when v(up_b)=0.6 fall=1 td=3.5n
    meas tran dnb_fall when v(dn_b)=0.6 fall=1 td=3.5n
    meas tran ivdd    avg i(vdd) from=5n to=9n
    meas tran peak_ref max v(dirty_ref) from=4.5n to=9.5n
    meas tran peak_fb  max v(dirty_fb) from=4.5n to=9.5n
    let path_ps   = (rst_on - q_set)*1e12
    let reset_ps  = (rst_off - rst_on)*1e12
    let sample_ps = (sample - edge5)*1e12
    let clear_ps  = (clear - edge5)*1e12
    let margin_ps = (sample - open)*1e12
    let ivdd_ua   = -ivdd*1e6
    let skew_up   = (upb_fall - up_rise)*1e12
    let skew_dn   = (dnb_fall - dn_rise)*1e12
    echo "min_pulse_up_ps = $&up_ps"
    echo "min_pulse_dn_ps = $&dn_ps"
    echo "reset_path_ps = $&path_ps"
    echo "reset_pulse_ps = $&reset_ps"
    echo "clear_ps = $&clear_ps"
    echo "sample_delay_ps = $&sample_ps"
    echo "sample_margin_ps = $&margin_ps"
    echo "dirty_ref_lock = $&dref"
    echo "dirty_fb_lock = $&dfb"
    echo "dirty_ref_peak_lock_v = $&peak_ref"
    echo "dirty_fb_peak_lock_v = $&peak_fb"
    echo "skew_up_ps = $&skew_up"
    echo "skew_dn_ps = $&skew_dn"
    echo "ivdd_ua = $&ivdd_ua"
  end
end
.endc
.end
