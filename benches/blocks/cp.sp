* cp.sp    Charge pump currents, net charge and preset testbench
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include cp.spice
.include lpf.spice

.param vout=0.6 lvup=0 lvdn=0 pulsed=0
.param width=100p period=4n edge=30p

* ------------------------------------------------------------------ supplies and stand-ins
vdd    vdd  0 {vdd}
vddd   vddd 0 {vdd}
* bias sinks 100 uA from iref_cp
iref   iref_cp 0 100u
* preset voltage from bias
vpre   vpreset 0 0.6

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

* ------------------------------------------------------------------ second pump in preset, filter load
* Preset is asserted until 3 us and the filter starts discharged at 0.2 V.
vdd2   vdd2 0 {vdd}
iref2  iref2 0 100u
vpr2in pr2in 0 pwl(0 0 3u 0 3.03u {vdd})
xdp2   preset2 pr2in vddd 0 sg13g2_inv_1
xcp2   0 vdd2 0 vdd2 preset2 iref2 vpreset out2 vdd2 0 cp
xlpf2  out2 vtune2 0 lpf
xvar2  vtune2 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1
.ic v(out2)=0.2 v(vtune2)=0.2 v(xlpf2.zero)=0.2

.control
set num_threads=1

* ------------------------------------------------------------------ static currents
* The dummy can only follow out while both currents reach it, so its error is
* read with both switches off.
foreach vo 0.3 0.6 0.9
  let tag = $vo*10
  alterparam vout = $vo
  alterparam lvup = 1
  alterparam lvdn = 0
  reset
  op
  let iup = i(vhold)*1e6
  set iup_s = "$&iup"
  echo "iup_ua_0v$&tag = $&iup"
  alterparam lvup = 0
  alterparam lvdn = 1
  reset
  op
  let idn = -i(vhold)*1e6
  let tag = $vo*10
  let mis = 200*($iup_s - idn)/($iup_s + idn)
  echo "idn_ua_0v$&tag = $&idn"
  echo "mismatch_pct_0v$&tag = $&mis"
  alterparam lvdn = 0
  reset
  op
  let dmy = (v(xcp.dummy) - $vo)*1e3
  let ivdd = -i(vdd)*1e6
  let tag = $vo*10
  echo "dummy_error_mv_0v$&tag = $&dmy"
  echo "ivdd_idle_ua_0v$&tag = $&ivdd"
end

* ------------------------------------------------------------------ net charge, equal pulses
* UP and DN are both asserted for 100 ps every 4 ns, so the ideal net charge is zero.
* The offset is the UP-only time that would cancel it at Icp.
foreach vo 0.3 0.6 0.9
  let tag = $vo*10
  alterparam vout = $vo
  alterparam lvup = 0
  alterparam lvdn = 0
  alterparam pulsed = 1
  reset
  tran 2p 17n
  meas tran charge integ i(vhold) from=9n to=17n
  let q_fc = charge/2*1e15
  let offset_ps = -q_fc/200e-6*1e-3
  echo "net_charge_fc_0v$&tag = $&q_fc"
  echo "static_offset_ps_0v$&tag = $&offset_ps"
end

* ------------------------------------------------------------------ preset into the filter
alterparam pulsed = 0
reset
tran 5n 3.5u
meas tran vt_05   find v(vtune2) at=0.5u
meas tran vt_1    find v(vtune2) at=1u
meas tran vz_3    find v(xlpf2.zero) at=3u
meas tran vt_3    find v(vtune2) at=3u
meas tran vt_35   find v(vtune2) at=3.5u
let release_mv = (vt_35 - vt_3)*1e3
echo "preset_vtune_0u5 = $&vt_05"
echo "preset_vtune_1u = $&vt_1"
echo "preset_vtune_3u = $&vt_3"
echo "preset_c1_3u = $&vz_3"
echo "preset_release_step_mv = $&release_mv"
.endc
.end
