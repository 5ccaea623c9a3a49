* cp.sp    Charge pump currents, net charge and preset release testbench
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include cp.spice
.include lpf.spice

.param vout=0.6 lvup=0 lvdn=0 pulsed=0
.param width=100p period=4n edge=30p
.param release=100n pump=500p

* ------------------------------------------------------------------ supplies
vdd    vdd  0 {vdd}
vddd   vddd 0 {vdd}
vddb   vddb 0 {vdd}
vddp   vddp 0 {vdd}

* ------------------------------------------------------------------ bias stand-ins
* iref_cp is sunk by an NMOS mirror fed through rppd from vdd, as the bias cell
* sinks it, and vpreset comes from an rppd divider with its hold capacitor.
xrref  vddb nref 0 rppd w=1e-6 l=19e-6 m=1 b=0
xmref  nref nref 0 0 sg13_lv_nmos w=5u l=2u ng=2 m=1
xmsink iref_cp nref 0 0 sg13_lv_nmos w=5u l=2u ng=2 m=1
xrtop  vddp vpreset 0 rppd w=1e-6 l=50e-6 m=1 b=0
xrbot  vpreset 0 0 rppd w=1e-6 l=30e-6 m=1 b=0
xcpre  vpreset 0 cap_cmim w=20e-6 l=20e-6 m=1

* ------------------------------------------------------------------ switch drivers
* Each pump input comes from a kit inverter, and each inverter is driven by the
* opposite level, so the complementary pairs cross together.
vupin  upin  0 pulse({(1-lvup)*vdd} {(1-lvup-pulsed)*vdd} 1n {edge} {edge} {width} {period})
vupbin upbin 0 pulse({lvup*vdd} {(lvup+pulsed)*vdd} 1n {edge} {edge} {width} {period})
vdnin  dnin  0 pulse({(1-lvdn)*vdd} {(1-lvdn-pulsed)*vdd} 1n {edge} {edge} {width} {period})
vdnbin dnbin 0 pulse({lvdn*vdd} {(lvdn+pulsed)*vdd} 1n {edge} {edge} {width} {period})
xdu    up    upin   vddd 0 sg13g2_inv_4
xdub   up_b  upbin  vddd 0 sg13g2_inv_4
xdd    dn    dnin   vddd 0 sg13g2_inv_4
xddb   dn_b  dnbin  vddd 0 sg13g2_inv_4
vprein prein 0 {vdd}
xdp    preset prein vddd 0 sg13g2_inv_1

* ------------------------------------------------------------------ pump, output held
xcp    up up_b dn dn_b preset iref_cp vpreset out vdd 0 cp
vhold  out 0 {vout}

* ------------------------------------------------------------------ second pump, preset release into the filter
* The PFD is held in reset during preset, so UP and DN pulse together only
* after release, as at zero phase error, with pulses as wide as the PFD's reset.
vdd2   vdd2 0 {vdd}
vddb2  vddb2 0 {vdd}
xrref2 vddb2 nref2 0 rppd w=1e-6 l=19e-6 m=1 b=0
xmref2 nref2 nref2 0 0 sg13_lv_nmos w=5u l=2u ng=2 m=1
xmsnk2 iref2 nref2 0 0 sg13_lv_nmos w=5u l=2u ng=2 m=1
xrtop2 vddp vpre2 0 rppd w=1e-6 l=50e-6 m=1 b=0
xrbot2 vpre2 0 0 rppd w=1e-6 l=30e-6 m=1 b=0
xcpre2 vpre2 0 cap_cmim w=20e-6 l=20e-6 m=1

vu2in  u2in  0 pulse({vdd} 0 {release+2n} {edge} {edge} {pump} {period})
vub2in ub2in 0 pulse(0 {vdd} {release+2n} {edge} {edge} {pump} {period})
vd2in  d2in  0 pulse({vdd} 0 {release+2n} {edge} {edge} {pump} {period})
vdb2in db2in 0 pulse(0 {vdd} {release+2n} {edge} {edge} {pump} {period})
xdu2   up2   u2in   vddd 0 sg13g2_inv_4
xdub2  up2_b ub2in  vddd 0 sg13g2_inv_4
xdd2   dn2   d2in   vddd 0 sg13g2_inv_4
xddb2  dn2_b db2in  vddd 0 sg13g2_inv_4
vpr2in pr2in 0 pwl(0 0 {release} 0 {release+edge} {vdd})
xdp2   preset2 pr2in vddd 0 sg13g2_inv_1

xcp2   up2 up2_b dn2 dn2_b preset2 iref2 vpre2 out2 vdd2 0 cp
xlpf2  out2 vtune2 0 lpf
xvar2  vtune2 0 cap_cmim w=57.7e-6 l=57.7e-6 m=1

.control
set num_threads=1

* ------------------------------------------------------------------ reference current
op
let iref = -i(vddb)*1e6
let vpre = v(vpreset)
echo "iref_feed_ua = $&iref"
echo "vpreset_v = $&vpre"

* ------------------------------------------------------------------ static currents
* The dummy can only follow out while both currents reach it, so its error is
* read with both switches off.
foreach vo 0.3 0.45 0.6 0.9
  let tag = $vo*100
  alterparam vout = $vo
  alterparam lvup = 1
  alterparam lvdn = 0
  reset
  op
  let tag = $vo*100
  let iup = i(vhold)*1e6
  set iup_s = "$&iup"
  echo "iup_ua_$&tag = $&iup"
  alterparam lvup = 0
  alterparam lvdn = 1
  reset
  op
  let idn = -i(vhold)*1e6
  let tag = $vo*100
  let mis = 200*($iup_s - idn)/($iup_s + idn)
  echo "idn_ua_$&tag = $&idn"
  echo "mismatch_pct_$&tag = $&mis"
  alterparam lvdn = 0
  reset
  op
  let dmy = (v(xcp.dummy) - $vo)*1e3
  let ivdd = -i(vdd)*1e6
  let tag = $vo*100
  echo "dummy_error_mv_$&tag = $&dmy"
  echo "ivdd_idle_ua_$&tag = $&ivdd"
end

* ------------------------------------------------------------------ net charge, equal pulses
* UP and DN are both asserted for 100 ps every 4 ns, so the ideal net charge is zero.
* The offset is the UP-only time that would cancel it at Icp.
foreach vo 0.3 0.45 0.6 0.9
  let tag = $vo*100
  alterparam vout = $vo
  alterparam lvup = 0
  alterparam lvdn = 0
  alterparam pulsed = 1
  reset
  tran 2p 17n
  let charge = -1
  meas tran charge integ i(vhold) from=9n to=17n
  let q_fc = charge/2*1e15
  let offset_ps = -q_fc/600e-6*1e-3
  let tag = $vo*100
  echo "net_charge_fc_$&tag = $&q_fc"
  echo "static_offset_ps_$&tag = $&offset_ps"
end

* ------------------------------------------------------------------ preset release with the pump running
* The run starts from the operating point in preset, so the filter holds vpreset.
alterparam pulsed = 0
alterparam vout = 0.45
reset
tran 5p 130n
let vt_before = -1
let vt_after = -1
meas tran vt_before find v(vtune2) at=99n
meas tran vt_after  find v(vtune2) at=120n
meas tran vt_start  find v(vtune2) at=1n
if vt_before < 0 or vt_after < 0
  echo "preset_release_step_mv = failed"
else
  let release_mv = (vt_after - vt_before)*1e3
  let drift_mv = (vt_before - vt_start)*1e3
  echo "preset_vtune_v = $&vt_before"
  echo "preset_drift_mv = $&drift_mv"
  echo "preset_release_step_mv = $&release_mv"
end
.endc
.end
