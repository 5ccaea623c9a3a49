* bias.sp    Bias outputs, start-up and device voltages
* ------------------------------------------------------------------------------
* Other corners: run the deck with slow.inc or fast.inc in place of tt.inc.

.include tt.inc
.include bias.spice

.param ramp = 3n

* ---------------------------------------------------------------- supplies from zero
vcc     vcc     0   pwl(0 0 1p 0 {1p+ramp} {vcc})
vdd     vdd     0   pwl(0 0 1p 0 {1p+ramp} {vdd})
vvss    vss     0   0

xbias vbt iref_cp vpreset vcc vdd vss bias

* ---------------------------------------------------------------- loads
* pump reference diode, as in the pump
viref   pdiode  iref_cp 0
xmd     pdiode  pdiode  vdd vdd sg13_lv_pmos w=80u l=1u ng=16 m=1

* every CML tail of the core as one device, drain kept in saturation
vtail   vcc     vload   0
rload   vload   dtail   50
xmt     dtail   vbt     0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=170

* outbuf's own vbt capacitor
xcl     vbt     0       cap_cmim w=25.8e-6 l=25.8e-6 m=1

.control
set num_threads=1
option method=gear maxord=2
let fails     = 0
let vmax      = 0
let worst     = 0
let vbt_v     = 0
let iref_ua   = 0
let vpreset_v = 0
let ivcc_ua   = 0
let ivdd_ua   = 0

* ---------------------------------------------------------------- ramps of 3 ns and 100 ns
* Each output must stay inside 1% of its value at the end of a 1 us run.
* The start-up time counts from the end of the ramp.
foreach rampns 3 100
  alterparam ramp = {$rampns*1n}
  reset
  let tstop = ($rampns + 1000)*1n
  tran 50p $&tstop 0 50p

  let last    = length(time) - 1
  let vbt_end = v(vbt)[last]
  let iref_end = i(viref)[last]
  let pre_end = v(vpreset)[last]
  let startup = 0
  let band_vbt  = abs(v(vbt) - vbt_end) - 0.01*vbt_end
  let band_iref = abs(i(viref) - iref_end) - 0.01*iref_end
  let band_pre  = abs(v(vpreset) - pre_end) - 0.01*pre_end
  foreach output vbt iref pre
    let settled = -1
    meas tran settled when band_$output=0 cross=last
    if settled < 0
      echo "error: $output never entered its 1% band after the $rampns ns ramp"
      let fails = fails + 1
    end
    let startup = startup + (settled - startup)*(settled gt startup)
  end
  let startup_ns = (startup - $rampns*1n)*1e9
  echo "startup_ns_ramp$rampns = $&startup_ns"

  * supply currents of the cell alone, loads taken out
  if $rampns = 3
    let vbt_v     = vbt_end
    let iref_ua   = iref_end*1e6
    let vpreset_v = pre_end
    let ivcc_ua   = (-i(vcc)[last] - i(vtail)[last])*1e6
    let ivdd_ua   = (-i(vdd)[last] - iref_end)*1e6
  end

  * peak across every terminal pair of every sg13_lv device
  let peak = 0
  foreach other iref_cp vbt vdd xbias.amirror xbias.atail xbias.kick xbias.ncp xbias.pgate xbias.ta xbias.tb xbias.tbias xbias.vrep xbias.vrep0
    let across = 99
    let across = maximum(abs(v(vss) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd xbias.pgate xbias.vrep
    let across = 99
    let across = maximum(abs(v(vbt) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vpreset xbias.amirror xbias.ncp xbias.pgate xbias.va xbias.vb xbias.vrep
    let across = 99
    let across = maximum(abs(v(vdd) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbias.atail xbias.pgate xbias.tb
    let across = 99
    let across = maximum(abs(v(xbias.amirror) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbias.pgate xbias.ta xbias.tb xbias.tbias
    let across = 99
    let across = maximum(abs(v(xbias.atail) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbias.ta xbias.va xbias.vb xbias.vrep xbias.kick xbias.ncp vpreset
    let across = 99
    let across = maximum(abs(v(xbias.pgate) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  let across = 99
  let across = maximum(abs(v(iref_cp) - v(xbias.ncp)))
  let peak = peak + (across - peak)*(across gt peak)
  let across = 99
  let across = maximum(abs(v(xbias.vrep) - v(xbias.vrep0)))
  let peak = peak + (across - peak)*(across gt peak)
  let vmax  = vmax + (peak - vmax)*(peak gt vmax)
  let worst = worst + (startup_ns - worst)*(startup_ns gt worst)
end

echo "vbt = $&vbt_v"
echo "iref_cp_ua = $&iref_ua"
echo "vpreset = $&vpreset_v"
echo "ivcc_ua = $&ivcc_ua"
echo "ivdd_ua = $&ivdd_ua"
echo "startup_ns = $&worst"
echo "vmax_lv = $&vmax"
let fails = fails + (vmax gt 1.32) + (worst gt 30)
echo "fails = $&fails"
if fails > 0
  quit 1
end
.endc

.end
