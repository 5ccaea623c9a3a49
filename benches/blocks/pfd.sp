* pfd.sp    Phase detector sweep, reset and lock sample testbench
* ------------------------------------------------------------------------------
* lead is the time by which ref leads fb, so a positive lead gives UP pulses.
* Each corner builds its circuit line by line, so that its corner file is read
* before the models. Figures end in the corner name.

.control
set num_threads=1
set fails = 0

foreach corner tt slow fast
  set suffix = "_$corner"
  set cfile  = {$corner}.inc

  * ---------------------------------------------------------------- circuit
  circbyline * pfd bench
  circbyline .include $cfile
  circbyline .include sg13g2_stdcell.spice
  circbyline .include pfd.spice
  circbyline .include cp.spice
  circbyline .param lead=0 trel=0 period=4n edge=30p start=2n

  * supplies
  circbyline vdd    vdd  0 {vdd}
  circbyline vddx   vddx 0 {vdd}

  * Kit inverters give the clocks and rst real edges and a source impedance.
  circbyline vrefin refin 0 pulse({vdd} 0 {start} {edge} {edge} {period/2} {period})
  circbyline vfbin  fbin  0 pulse({vdd} 0 {start+lead} {edge} {edge} {period/2} {period})
  circbyline vrstin rstin 0 pwl(0 0 {trel+1p} 0 {trel+1p+edge} {vdd})
  circbyline xdref  ref refin vddx 0 sg13g2_inv_2
  circbyline xdfb   fb  fbin  vddx 0 sg13g2_inv_2
  circbyline xdrst  rst rstin vddx 0 sg13g2_inv_1

  * device under test
  circbyline xpfd   ref fb rst up up_b dn dn_b dirty_ref dirty_fb vdd 0 pfd

  * The pump takes rst as its preset, as in the core, with its bias
  * stand-ins and the output held at mid-range. A logic input loads each
  * lock sample.
  circbyline iref   iref_cp 0 100u
  circbyline vpre   vpreset 0 0.6
  circbyline vhold  out 0 0.6
  circbyline xcp    up up_b dn dn_b rst iref_cp vpreset out vddx 0 cp
  circbyline xlr    dirty_ref_in dirty_ref vddx 0 sg13g2_inv_1
  circbyline xlf    dirty_fb_in  dirty_fb  vddx 0 sg13g2_inv_1
  circbyline .end

  * ---------------------------------------------------------------- phase sweep
  * Pulses are read at the third reference edge (10 ns), once the pump has
  * settled. Each lock sample is read just before its own next edge.
  foreach lp -1000 -300 -200 -100 -10 0 10 100 200 300 1000
    alterparam lead = {$lp*1e-12}
    alterparam trel = 0
    reset
    tran 5p 15.2n
    let lead_s = $lp*1e-12
    let half   = v(vdd)[0]/2

    let up_rise = -1
    let up_fall = -1
    let dn_rise = -1
    let dn_fall = -1
    meas tran up_rise when v(up)=$&half rise=1 td=8.5n
    meas tran up_fall when v(up)=$&half fall=1 td=8.5n
    meas tran dn_rise when v(dn)=$&half rise=1 td=8.5n
    meas tran dn_fall when v(dn)=$&half fall=1 td=8.5n
    if up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0
      echo "error: a pulse edge was not found at lead $lp ps ($corner)"
      let count = $fails + 1
      set fails = "$&count"
    end
    let up_ps = (up_fall - up_rise)*1e12
    let dn_ps = (dn_fall - dn_rise)*1e12

    let t_ref = 13.9n
    let t_fb  = 13.9n + lead_s
    meas tran ref_flag find v(dirty_ref) at=$&t_ref
    meas tran fb_flag  find v(dirty_fb)  at=$&t_fb
    let dref = 0
    let dfb  = 0
    if ref_flag > half
      let dref = 1
    end
    if fb_flag > half
      let dfb = 1
    end

    let tag = abs($lp)
    if $lp < 0
      set name = "m$&tag"
    else
      set name = "p$&tag"
    end
    echo "up_ps_lead_$name$suffix = $&up_ps"
    echo "dn_ps_lead_$name$suffix = $&dn_ps"
    echo "dirty_ref_lead_$name$suffix = $&dref"
    echo "dirty_fb_lead_$name$suffix = $&dfb"

    * dead zone, net pulse change for 10 ps of phase error
    let net = up_ps - dn_ps
    if $lp = -10
      set net_m10 = "$&net"
    end
    if $lp = 0
      set net_0 = "$&net"
    end
    if $lp = 10
      let gain_p10 = net - ( $net_0 )
      let gain_m10 = ( $net_0 ) - ( $net_m10 )
      echo "net_ps_for_p10$suffix = $&gain_p10"
      echo "net_ps_for_m10$suffix = $&gain_m10"
    end

    * A dirty sample must hold until the next edge.
    if $lp = 1000
      meas tran ref_hold min v(dirty_ref) from=10.8n to=13.9n
      echo "dirty_ref_hold_min_v$suffix = $&ref_hold"
    end
    if $lp = -1000
      meas tran fb_hold min v(dirty_fb) from=9.8n to=12.9n
      echo "dirty_fb_hold_min_v$suffix = $&fb_hold"
    end

    * Every cycle is dirty at a 1 ns lead, yet its own edge clears each sample
    * and the ramp sets it again only later. Between the two instants the
    * sample reads clean, so the logic must not read it there.
    if $lp = 1000
      set edge_node = ref
      set flag_node = dirty_ref
    end
    if $lp = -1000
      set edge_node = fb
      set flag_node = dirty_fb
    end
    if abs($lp) = 1000
      let own_edge   = -1
      let flag_clear = -1
      let flag_set   = -1
      meas tran own_edge when v($edge_node)=$&half rise=1 td=8.5n
      if own_edge > 0
        meas tran flag_clear when v($flag_node)=$&half fall=1 td=$&own_edge
        meas tran flag_set   when v($flag_node)=$&half rise=1 td=$&own_edge
      end
      let clear_ps = (flag_clear - own_edge)*1e12
      let set_ps   = (flag_set - own_edge)*1e12
      if own_edge < 0 or flag_clear < 0 or flag_set < 0 or clear_ps >= set_ps or set_ps > 2000
        echo "error: $flag_node is not cleared and set again after its edge ($corner)"
        let count = $fails + 1
        set fails = "$&count"
      end
      echo "{$flag_node}_clear_ps$suffix = $&clear_ps"
      echo "{$flag_node}_set_ps$suffix = $&set_ps"
    end

    * Timing inside the cell at lock. reset_up_ps and reset_dn_ps are the
    * internal pulses, and each sample margin is its ramp time-out less that
    * pulse, the phase error from which the sample reads dirty.
    if $lp = 0
      let up_b_fall = -1
      let up_b_rise = -1
      let dn_b_fall = -1
      let dn_b_rise = -1
      let set_u     = -1
      let clear_u   = -1
      let set_d     = -1
      let clear_d   = -1
      meas tran up_b_fall when v(up_b)=$&half fall=1 td=8.5n
      meas tran up_b_rise when v(up_b)=$&half rise=1 td=8.5n
      meas tran dn_b_fall when v(dn_b)=$&half fall=1 td=8.5n
      meas tran dn_b_rise when v(dn_b)=$&half rise=1 td=8.5n
      meas tran set_u     when v(xpfd.up_n)=$&half fall=1 td=8.5n
      meas tran clear_u   when v(xpfd.up_n)=$&half rise=1 td=8.5n
      meas tran set_d     when v(xpfd.dn_n)=$&half fall=1 td=8.5n
      meas tran clear_d   when v(xpfd.dn_n)=$&half rise=1 td=8.5n
      meas tran ivdd      avg i(vdd) from=10n to=14n
      meas tran peak_ref  max v(dirty_ref) from=10n to=13.9n
      meas tran peak_fb   max v(dirty_fb)  from=10n to=13.9n
      if up_b_fall < 0 or up_b_rise < 0 or dn_b_fall < 0 or dn_b_rise < 0
        echo "error: a complementary edge was not found ($corner)"
        let count = $fails + 1
        set fails = "$&count"
      end
      if set_u < 0 or clear_u < 0 or set_d < 0 or clear_d < 0
        echo "error: an internal edge was not found ($corner)"
        let count = $fails + 1
        set fails = "$&count"
      end
      let skew_up_on  = (up_b_fall - up_rise)*1e12
      let skew_up_off = (up_b_rise - up_fall)*1e12
      let skew_dn_on  = (dn_b_fall - dn_rise)*1e12
      let skew_dn_off = (dn_b_rise - dn_fall)*1e12
      let reset_up_ps = (clear_u - set_u)*1e12
      let reset_dn_ps = (clear_d - set_d)*1e12
      let ivdd_ua     = -ivdd*1e6
      echo "min_pulse_up_ps$suffix = $&up_ps"
      echo "min_pulse_dn_ps$suffix = $&dn_ps"
      echo "reset_up_ps$suffix = $&reset_up_ps"
      echo "reset_dn_ps$suffix = $&reset_dn_ps"
      set reset_up = "$&reset_up_ps"
      set reset_dn = "$&reset_dn_ps"
      echo "skew_up_on_ps$suffix = $&skew_up_on"
      echo "skew_up_off_ps$suffix = $&skew_up_off"
      echo "skew_dn_on_ps$suffix = $&skew_dn_on"
      echo "skew_dn_off_ps$suffix = $&skew_dn_off"
      echo "dirty_ref_peak_lock_v$suffix = $&peak_ref"
      echo "dirty_fb_peak_lock_v$suffix = $&peak_fb"
      echo "ivdd_ua$suffix = $&ivdd_ua"
    end
    if $lp = 1000
      let out_u  = -1
      let time_u = -1
      meas tran out_u  when v(xpfd.up_n)=$&half fall=1 td=8.5n
      meas tran time_u when v(xpfd.up_timed)=$&half fall=1 td=8.5n
      if out_u < 0 or time_u < 0
        echo "error: the ref ramp did not time out ($corner)"
        let count = $fails + 1
        set fails = "$&count"
      end
      let timeout_ref_ps = (time_u - out_u)*1e12
      let margin_ref_ps  = timeout_ref_ps - ( $reset_up )
      echo "sample_delay_ref_ps$suffix = $&timeout_ref_ps"
      echo "sample_margin_ref_ps$suffix = $&margin_ref_ps"
    end
    if $lp = -1000
      let out_d  = -1
      let time_d = -1
      meas tran out_d  when v(xpfd.dn_n)=$&half fall=1 td=8.5n
      meas tran time_d when v(xpfd.dn_timed)=$&half fall=1 td=8.5n
      if out_d < 0 or time_d < 0
        echo "error: the fb ramp did not time out ($corner)"
        let count = $fails + 1
        set fails = "$&count"
      end
      let timeout_fb_ps = (time_d - out_d)*1e12
      set timeout_fb = "$&timeout_fb_ps"
    end
  end
  let margin_fb_ps = ( $timeout_fb ) - ( $reset_dn )
  echo "sample_delay_fb_ps$suffix = $timeout_fb"
  echo "sample_margin_fb_ps$suffix = $&margin_fb_ps"

  * ---------------------------------------------------------------- rst
  * rst is held high from the start while both clocks run, then released
  * once with both clocks high (6.5 ns) and once with both low (8.5 ns). No
  * pulse may appear while rst is high or at its release, and the next edge
  * (10 ns) must give the minimum pulses.
  foreach rel 6.5 8.5
    alterparam lead = 0
    alterparam trel = {$rel*1e-9}
    reset
    tran 5p 15.2n
    let half    = v(vdd)[0]/2
    let rel_s   = $rel*1e-9
    meas tran held_up max v(up) from=0.5n to=$&rel_s
    meas tran held_dn max v(dn) from=0.5n to=$&rel_s
    meas tran free_up max v(up) from=$&rel_s to=9.9n
    meas tran free_dn max v(dn) from=$&rel_s to=9.9n
    let up_rise = -1
    let up_fall = -1
    let dn_rise = -1
    let dn_fall = -1
    meas tran up_rise when v(up)=$&half rise=1 td=9.9n
    meas tran up_fall when v(up)=$&half fall=1 td=9.9n
    meas tran dn_rise when v(dn)=$&half rise=1 td=9.9n
    meas tran dn_fall when v(dn)=$&half fall=1 td=9.9n
    if up_rise < 0 or up_fall < 0 or dn_rise < 0 or dn_fall < 0
      echo "error: no pulse after the release at $rel ns ($corner)"
      let count = $fails + 1
      set fails = "$&count"
    end
    let up_ps = (up_fall - up_rise)*1e12
    let dn_ps = (dn_fall - dn_rise)*1e12
    let worst_held    = max(held_up, held_dn)
    let worst_release = max(free_up, free_dn)
    if $rel = 6.5
      set when = high
    else
      set when = low
    end
    echo "rst_held_max_v_$when$suffix = $&worst_held"
    echo "rst_release_max_v_$when$suffix = $&worst_release"
    echo "rst_after_up_ps_$when$suffix = $&up_ps"
    echo "rst_after_dn_ps_$when$suffix = $&dn_ps"
    if worst_held > 0.1 or worst_release > 0.1
      let count = $fails + 1
      set fails = "$&count"
    end
  end
end

echo "fails = $fails"
if $fails > 0
  quit 1
end
.endc
.end
