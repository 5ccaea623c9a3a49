outbuf block testbench at the cold crossing
* ------------------------------------------------------------------------------
* outbuf_cold.sp    Tail headroom of bypass and outbuf, slow and cold
* ------------------------------------------------------------------------------

* ---------------------------------------------------------------- corner
* Slow devices at -40 C and the low vcc give the largest Vbe with the least supply.
.lib cornerMOSlv.lib mos_ss
.lib cornerMOShv.lib mos_ss
.lib cornerRES.lib res_wcs
.lib cornerCAP.lib cap_wcs
.lib cornerHBT.lib hbt_wcs
.lib cornerDIO.lib dio_ss
.param vdd=1.14 vcc=1.425
.temp -40
.include bypass.spice
.include outbuf.spice

.param modeon = 1
.param low    = 0

* ---------------------------------------------------------------- supplies and bias stand-in
vvdd    vdd     0   {vdd}
vvcc    vcc     0   {vcc}
vmode   mode    0   {modeon*vdd}
ibias   vcc     vbt 100u
xmbias  vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ---------------------------------------------------------------- drivers
* Nominal CML, or with low = 1 the lowest common mode and smallest swing that a CML input must take
.param top  = {low*0.225}
.param half = {0.2 - low*0.075}
vfivep  fivep   0   sin({vcc-top-half}  {half} 5g)
vfiven  fiven   0   sin({vcc-top-half} {-half} 5g)
rfivep  fivep   inp 200
rfiven  fiven   inn 200
vtenp   tenp    0   pulse({vcc-top} {vcc-top-2*half} 0 25p 25p 25p 100p)
vtenn   tenn    0   pulse({vcc-top-2*half} {vcc-top} 0 25p 25p 25p 100p)
rtenp   tenp    dp  200
rtenn   tenn    dn  200

* ---------------------------------------------------------------- cells and ADC clock load
xbypass inp inn bp bn mode vbt vcc vdd 0 bypass
xoutbuf dp dn bp bn mode outp outn vbt vcc vdd 0 outbuf
cadcp   outp    0   200f
cadcn   outn    0   200f

.control
set num_threads=1

* ---------------------------------------------------------------- doubled mode
tran 0.5p 6n 2n
let vd    = v(outp) - v(outn)
let swing = 1000*(maximum(vd) - minimum(vd))/2
let tail  = minimum(v(xoutbuf.taild))
echo "out_swing_mv = $&swing"
echo "tail_min_v = $&tail"

* ---------------------------------------------------------------- doubled mode, lowest common mode
alterparam low = 1
reset
tran 0.5p 6n 2n
let vd    = v(outp) - v(outn)
let swing = 1000*(maximum(vd) - minimum(vd))/2
let tail  = minimum(v(xoutbuf.taild))
echo "out_swing_low_cm_mv = $&swing"
echo "tail_min_low_cm_v = $&tail"

* ---------------------------------------------------------------- bypass mode
alterparam low = 0
alterparam modeon = 0
reset
tran 0.5p 6n 2n
let vd     = v(outp) - v(outn)
let swing  = 1000*(maximum(vd) - minimum(vd))/2
let tail   = minimum(v(xoutbuf.tailb))
let stage  = minimum(v(xbypass.tail))
echo "out_swing_bypass_mv = $&swing"
echo "tail_min_bypass_v = $&tail"
echo "bypass_tail_min_v = $&stage"
.endc

.end
