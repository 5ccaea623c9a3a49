bypass block testbench
* ------------------------------------------------------------------------------
* bypass.sp    Isolation, load and swing of the bypass stage
* ------------------------------------------------------------------------------

.include tt.inc
.include bypass.spice
.include outbuf.spice

.param modeon = 1

* ---------------------------------------------------------------- supplies and bias stand-in
vvdd    vdd     0   {vdd}
vvcc    vcc     0   {vcc}
vcco    vcco    0   {vcc}
vmode   mode    0   {modeon*vdd}
ibias   vcco    vbt 100u
xmbias  vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ---------------------------------------------------------------- 5 GHz from the vcobuf
vfivep  fivep   0   sin({vcc-0.2}  0.2 5g)
vfiven  fiven   0   sin({vcc-0.2} -0.2 5g)
rfivep  fivep   inp 200
rfiven  fiven   inn 200

* ---------------------------------------------------------------- stage, loaded by the mux
xbypass inp inn bp bn mode vbt vcc vdd 0 bypass
xoutbuf vcco vcco bp bn mode outp outn vbt vcco vdd 0 outbuf
cadcp   outp    0   200f
cadcn   outn    0   200f

.control
set num_threads=1

* ---------------------------------------------------------------- doubled mode, stage off
* The input figure is the drive left at the stage against the open source.
tran 0.5p 4n 2n
let vin   = v(inp) - v(inn)
let vout  = v(bp) - v(bn)
let input = (maximum(vin) - minimum(vin))/2
let load  = 20*log10(input/0.4)
let leak  = 1000*(maximum(vout) - minimum(vout))/2
let ioff  = -1000*mean(i(vvcc))
echo "input_load_db = $&load"
echo "off_out_mv = $&leak"
echo "i_vcc_doubled_ma = $&ioff"

* ---------------------------------------------------------------- bypass mode
alterparam modeon = 0
reset
tran 0.5p 4n 2n
let vin   = v(inp) - v(inn)
let vout  = v(bp) - v(bn)
let input = (maximum(vin) - minimum(vin))/2
let load  = 20*log10(input/0.4)
let swing = 1000*(maximum(vout) - minimum(vout))/2
let ion   = -1000*mean(i(vvcc))
echo "input_load_bypass_db = $&load"
echo "out_swing_mv = $&swing"
echo "i_vcc_bypass_ma = $&ion"
.endc

.end
