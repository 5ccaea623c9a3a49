outbuf testbench
* ------------------------------------------------------------------------------
* outbuf.sp    Bypass leakage and swing of the output mux
* ------------------------------------------------------------------------------

.param modeon = 1

* ---------------------------------------------------------------- supplies
* Each cell has its own vcc source so that its current can be read.
vvdd    vdd     0   {vdd}
vbias   vccbias 0   {vcc}
vcc1    vccb    0   {vcc}
vcc2    vcco    0   {vcc}
vmode   mode    0   {modeon*vdd}

* ---------------------------------------------------------------- tail bias stand-in
ibias   vccbias vbt 100u
xmbias  vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ---------------------------------------------------------------- drivers
* 5 GHz from the vcobuf and 10 GHz from the doubler, CML behind 200 ohm
vfivep  fivep   0   sin({vcc-0.2}  0.2 5g)
vfiven  fiven   0   sin({vcc-0.2} -0.2 5g)
rfivep  fivep   inp 200
rfiven  fiven   inn 200
vtenp   tenp    0   pulse({vcc} {vcc-0.4} 0 25p 25p 25p 100p)
vtenn   tenn    0   pulse({vcc-0.4} {vcc} 0 25p 25p 25p 100p)
rtenp   tenp    dp  200
rtenn   tenn    dn  200

* ---------------------------------------------------------------- cells and ADC clock load
xbypass inp inn bp bn mode vbt vccb vdd 0 bypass
xoutbuf dp dn bp bn mode outp outn vbt vcco vdd 0 outbuf
cadcp   outp    0   200f
cadcn   outn    0   200f

.control
set num_threads=1

* ---------------------------------------------------------------- doubled mode
* The window holds 64 periods of 5 GHz, so both tones fall on exact bins.
tran 0.5p 22.8n 10n
linearize
let span  = length(time) - 2
let vdiff = v(outp) - v(outn)
let vd    = vdiff[0,span]
let phase = 2*pi*5e9*(time[0,span] - time[0])
let a5    = 2*sqrt(mean(vd*cos(phase))^2 + mean(vd*sin(phase))^2)
let a10   = 2*sqrt(mean(vd*cos(2*phase))^2 + mean(vd*sin(2*phase))^2)
if a10 < 1e-3
  echo "error: no 10 GHz carrier at the output"
  quit 1
end
let leak  = 20*log10((a5 + 1e-12)/a10)
let swing = 1000*(maximum(vd) - minimum(vd))/2
let fund  = 1000*a10
let ivcc  = -1000*(mean(i(vcc1)) + mean(i(vcc2)))
let ivdd  = -1000*mean(i(vvdd))
echo "leak_dbc = $&leak"
echo "out_swing_mv = $&swing"
echo "out_fund_mv = $&fund"
echo "i_vcc_ma = $&ivcc"
echo "i_vdd_ma = $&ivdd"

* ---------------------------------------------------------------- bypass mode
alterparam modeon = 0
reset
tran 0.5p 22.8n 10n
linearize
let span  = length(time) - 2
let vdiff = v(outp) - v(outn)
let vd    = vdiff[0,span]
let phase = 2*pi*5e9*(time[0,span] - time[0])
let b5    = 2*sqrt(mean(vd*cos(phase))^2 + mean(vd*sin(phase))^2)
if b5 < 1e-3
  echo "error: no 5 GHz at the output in bypass mode"
  quit 1
end
let swing = 1000*(maximum(vd) - minimum(vd))/2
let ivcc  = -1000*(mean(i(vcc1)) + mean(i(vcc2)))
let ibyp  = -1000*mean(i(vcc1))
echo "out_swing_bypass_mv = $&swing"
echo "i_vcc_bypass_ma = $&ivcc"
echo "i_vcc_bypass_cell_ma = $&ibyp"
.endc

.end
