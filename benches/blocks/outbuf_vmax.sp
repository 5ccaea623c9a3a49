outbuf block testbench for device voltages
* ------------------------------------------------------------------------------
* outbuf_vmax.sp    Peak lv device voltages of bypass and outbuf
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- corner
.lib cornerMOSlv.lib mos_ff
.lib cornerMOShv.lib mos_ff
.lib cornerRES.lib res_bcs
.lib cornerCAP.lib cap_bcs
.lib cornerHBT.lib hbt_bcs
.lib cornerDIO.lib dio_ff
.param vdd=1.26 vcc=1.575
.temp -40
.include bypass.spice
.include outbuf.spice

.param modeon = 1

* ---------------------------------------------------------------- supplies and bias stand-in
vvdd    vdd     0   {vdd}
vvcc    vcc     0   {vcc}
vvss    vss     0   0
vmode   mode    0   {modeon*vdd}
ibias   vcc     vbt 100u
xmbias  vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ---------------------------------------------------------------- drivers, largest allowed swing
vfivep  fivep   0   sin({vcc-0.25}  0.25 5g)
vfiven  fiven   0   sin({vcc-0.25} -0.25 5g)
rfivep  fivep   inp 200
rfiven  fiven   inn 200
vtenp   tenp    0   pulse({vcc} {vcc-0.5} 0 25p 25p 25p 100p)
vtenn   tenn    0   pulse({vcc-0.5} {vcc} 0 25p 25p 25p 100p)
rtenp   tenp    dp  200
rtenn   tenn    dn  200

* ---------------------------------------------------------------- cells and ADC clock load
xbypass inp inn bp bn mode vbt vcc vdd vss bypass
xoutbuf dp dn bp bn mode outp outn vbt vcc vdd vss outbuf
cadcp   outp    0   200f
cadcn   outn    0   200f

.control
set num_threads=1
let vmax = 0

* ---------------------------------------------------------------- both modes
foreach level 1 0
  alterparam modeon = $level
  reset
  tran 0.5p 4n
  let peak = 0
  foreach other vbt vdd vss xbypass.gate xbypass.mode_b xbypass.shunt xbypass.vlow xoutbuf.gateb xoutbuf.gated xoutbuf.mode_b
    let across = 99
    let across = maximum(abs(v(mode) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd vss xbypass.gate xbypass.mode_b xoutbuf.gateb xoutbuf.gated xoutbuf.mode_b
    let across = 99
    let across = maximum(abs(v(vbt) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.basen xbypass.basep xbypass.shunt
    let across = 99
    let across = maximum(abs(v(vcc) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.gate xbypass.mode_b xbypass.shunt xoutbuf.gateb xoutbuf.gated xoutbuf.mode_b
    let across = 99
    let across = maximum(abs(v(vdd) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.gate xbypass.mode_b xbypass.shunt xbypass.tail xbypass.vlow xoutbuf.gateb xoutbuf.gated xoutbuf.mode_b xoutbuf.tailb xoutbuf.taild
    let across = 99
    let across = maximum(abs(v(vss) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.basep xbypass.shunt
    let across = 99
    let across = maximum(abs(v(xbypass.basen) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.shunt
    let across = 99
    let across = maximum(abs(v(xbypass.basep) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.mode_b xbypass.tail
    let across = 99
    let across = maximum(abs(v(xbypass.gate) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xbypass.vlow
    let across = 99
    let across = maximum(abs(v(xbypass.shunt) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xoutbuf.mode_b xoutbuf.tailb
    let across = 99
    let across = maximum(abs(v(xoutbuf.gateb) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xoutbuf.mode_b xoutbuf.taild
    let across = 99
    let across = maximum(abs(v(xoutbuf.gated) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  let vmax = vmax + (peak - vmax)*(peak gt vmax)
end

echo "vmax_lv = $&vmax"
.endc

.end
