* bias.sp    Bias generator block testbench
* ------------------------------------------------------------------------------
* Other corners: run the deck with slow.inc or fast.inc in place of tt.inc.

.include tt.inc
.include bias.spice

* ------------------------------------------------------------------ supplies
vcc   vcc 0 pwl(0 0 1u {vcc})
vdd   vdd 0 pwl(0 0 1u {vdd})

* ------------------------------------------------------------------ device under test
xbias vbt iref_cp vpreset vcc vdd 0 bias

* ------------------------------------------------------------------ loads
* pump reference diode, own supply
viref pdiode iref_cp 0
vddp  vddp 0 pwl(0 0 1u {vdd})
xmd   pdiode pdiode vddp vddp sg13_lv_pmos w=80u l=1u ng=16 m=1

* CML tail unit at 0.4 V
vtail dtail 0 0.4
xmt   dtail vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

.control
set num_threads=1

* ------------------------------------------------------------------ start-up and bias
* The reference has a zero-current state, so every figure is the end point of
* a transient that ramps both supplies from 0 V.
foreach tc -40 125 27
  option temp=$tc
  tran 1n 5u
  let last     = length(time) - 1
  let vbt_v    = v(vbt)[last]
  let pre_v    = v(vpreset)[last]
  let iref_ua  = i(viref)[last]*1e6
  let tail_ua  = -i(vtail)[last]*1e6
  let ivcc_ua  = -i(vcc)[last]*1e6
  let ivdd_ua  = -i(vdd)[last]*1e6
  let offs_mv  = (v(xbias.vb)[last] - v(xbias.va)[last])*1e3
  let kick_v   = v(xbias.kick)[last]
  if $tc = 27
    echo "vbt = $&vbt_v"
    echo "vpreset = $&pre_v"
    echo "iref_cp_ua = $&iref_ua"
    echo "tail_ua = $&tail_ua"
    echo "ivcc_ua = $&ivcc_ua"
    echo "ivdd_ua = $&ivdd_ua"
    echo "core_offset_mv = $&offs_mv"
    echo "kick = $&kick_v"
  end
  if $tc = -40
    echo "iref_cp_ua_cold = $&iref_ua"
    echo "vpreset_cold = $&pre_v"
    echo "vbt_cold = $&vbt_v"
  end
  if $tc = 125
    echo "iref_cp_ua_hot = $&iref_ua"
    echo "vpreset_hot = $&pre_v"
    echo "vbt_hot = $&vbt_v"
  end
end
.endc
.end
