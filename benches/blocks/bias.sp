* bias.sp    Bias generator block testbench
* ------------------------------------------------------------------------------
* Other corners: run the deck with slow.inc or fast.inc in place of tt.inc.

.include tt.inc
.include bias.spice

* ------------------------------------------------------------------ supply ramps
.param ramp=3n  ccdelay=0  dddelay=0

vcc   vcc 0 pwl(0 0 {ccdelay+1p} 0 {ccdelay+1p+ramp} {vcc})
vdd   vdd 0 pwl(0 0 {dddelay+1p} 0 {dddelay+1p+ramp} {vdd})

* ------------------------------------------------------------------ device under test
xbias vbt iref_cp vpreset vcc vdd 0 bias

* ------------------------------------------------------------------ loads
* pump reference diode
viref pdiode iref_cp 0
xmd   pdiode pdiode vdd vdd sg13_lv_pmos w=80u l=1u ng=16 m=1

* every CML tail of the core as one device, drain kept in saturation
vtail vcc vload 0
rload vload dtail 50
xmt   dtail vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=170

* outbuf's own vbt capacitor
xcl   vbt 0 cap_cmim w=25.8e-6 l=25.8e-6 m=1

.control
set num_threads=1
option method=gear maxord=2
let fails = 0

* ------------------------------------------------------------------ start-up cases
* Each case ramps both supplies from 0 V and settles to the end value of a
* long run. The settling time counts from the end of the later ramp.
foreach case 1 2 3 4
  if $case = 1
    alterparam ramp=3n
    alterparam ccdelay=0
    alterparam dddelay=0
    set tag = fast_ramp
  end
  if $case = 2
    alterparam ramp=100n
    alterparam ccdelay=0
    alterparam dddelay=0
    set tag = slow_ramp
  end
  if $case = 3
    alterparam ramp=3n
    alterparam ccdelay=20n
    alterparam dddelay=0
    set tag = vdd_first
  end
  if $case = 4
    alterparam ramp=3n
    alterparam ccdelay=0
    alterparam dddelay=20n
    set tag = vcc_first
  end
  reset
  let rampend = @vcc[pwl][4]
  let rampend2 = @vdd[pwl][4]
  if rampend2 > rampend
    let rampend = rampend2
  end
  let tstop = rampend + 1u
  tran 50p $&tstop 0 50p
  let last   = length(time) - 1
  let vfinal = v(vbt)[last]
  let band   = abs(v(vbt) - vfinal) - 0.01*vfinal
  let tsettle = -1
  meas tran tsettle when band=0 cross=last
  if tsettle < 0
    echo "error: vbt never entered its 1% band ($tag)"
    let fails = fails + 1
  else
    let settle_ns = (tsettle - rampend)*1e9
    echo "settle_ns_$tag = $&settle_ns"
    if settle_ns > 30
      let fails = fails + 1
    end
  end
  echo "vbt_$tag = $&vfinal"
  if $case = 1
    let pre_v   = v(vpreset)[last]
    let iref_ua = i(viref)[last]*1e6
    let tail_ua = i(vtail)[last]*1e6/170
    let ivcc_ua = -i(vcc)[last]*1e6 - i(vtail)[last]*1e6
    let ivdd_ua = -i(vdd)[last]*1e6 - iref_ua
    let offs_mv = (v(xbias.vb)[last] - v(xbias.va)[last])*1e3
    let kick_v  = v(xbias.kick)[last]
    echo "vpreset = $&pre_v"
    echo "iref_cp_ua = $&iref_ua"
    echo "tail_unit_ua = $&tail_ua"
    echo "ivcc_ua = $&ivcc_ua"
    echo "ivdd_ua = $&ivdd_ua"
    echo "core_offset_mv = $&offs_mv"
    echo "kick = $&kick_v"
  end
end
echo "fails = $&fails"
if fails > 0
  quit 1
end
.endc
.end
