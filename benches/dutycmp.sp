dutycmp testbench
* ------------------------------------------------------------------------------
* dutycmp.sp    Duty decisions and device voltages of the comparator
* ------------------------------------------------------------------------------

* One trim code moves the 10 GHz duty by 0.34%, which is 0.34 ps of the 100 ps period.
* The smallest CML swing gives the smallest average, 1.7 mV a code.
.param duty    = 0.5034
.param period  = 100p
.param edge    = 25p
.param swing   = 0.25

* ---------------------------------------------------------------- supplies
vvcc    vcc     0   {vcc}
vvdd    vdd     0   {vdd}
vvss    vss     0   0

* ---------------------------------------------------------------- XOR output, 10 GHz at the set duty
* A source through 200 ohm stands in for the XOR's loads until the reworked doubler is in the deck.
vxp     xps     0   pulse({vcc-swing} {vcc} 0 {edge} {edge} {duty*period-edge} {period})
vxn     xns     0   pulse({vcc} {vcc-swing} 0 {edge} {edge} {duty*period-edge} {period})
rxp     xps     xp  200
rxn     xns     xn  200

* ---------------------------------------------------------------- logic drivers
* clk is the 125 MHz logic clock. swap is set after the first 100 ns.
vclk    clks    0   pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
rclk    clks    clk 50
vswap   swaps   0   pwl(0 0 100n 0 100.03n {vdd})
rswap   swaps   swap 50

* ---------------------------------------------------------------- comparator
xdut xp xn swap clk dec vcc vdd vss dutycmp
cdec    dec     vss 5f

* Start the first pole at the input's mean to save the long initial settling.
.ic v(xdut.avgp)={vcc-swing/2} v(xdut.avgn)={vcc-swing/2}

* The hold latch has no reset, so start it in one state to avoid resolving it at time zero.
.ic v(dec)=0 v(xdut.held_b)={vdd}

.control
set num_threads=1
save i(vvcc) i(vvdd) v(xdut.cmpp) v(xdut.cmpn)
+ v(dec)
+ v(vdd)
+ v(vss)
+ v(xdut.clk_slow)
+ v(xdut.cmpn)
+ v(xdut.cmpp)
+ v(xdut.head)
+ v(xdut.held_b)
+ v(xdut.latchn)
+ v(xdut.latchp)
+ v(xdut.mn)
+ v(xdut.mp)
+ v(xdut.noden)
+ v(xdut.nodep)
+ v(xdut.shiftn)
+ v(xdut.shiftp)
+ v(xdut.swap_slow)
+ v(xdut.swap_b)
let ok   = 1
let vmax = 0
let ivcc = 0
let ivdd = 0

* ---------------------------------------------------------------- one code above, then one below
* The comparator decides on each falling clock edge. Decisions are read 6 ns after the last two
* falling edges of each 100 ns half.
foreach sign 1 -1
  alterparam duty = {0.5 + $sign*0.0034}
  reset
  tran 10p 200n
  let shifted      = v(xdut.cmpp) - v(xdut.cmpn)
  let dec_early    = -99
  let dec_straight = -99
  let dec_late     = -99
  let dec_swapped  = -99
  let avg_diff     = 0
  meas tran dec_early    find v(dec) at=84n
  meas tran dec_straight find v(dec) at=92n
  meas tran dec_late     find v(dec) at=188n
  meas tran dec_swapped  find v(dec) at=196n
  meas tran avg_diff     avg shifted from=60n to=98n
  meas tran ivcc_run     avg i(vvcc) from=20n to=200n
  meas tran ivdd_run     avg i(vvdd) from=20n to=200n

  let high     = vdd[0]/2
  let measured = (dec_early gt -1)*(dec_straight gt -1)*(dec_late gt -1)*(dec_swapped gt -1)
  let expect   = $sign gt 0
  let early    = dec_early gt high
  let straight = dec_straight gt high
  let late     = dec_late gt high
  let swapped  = dec_swapped gt high
  let ok = ok*measured*(early eq expect)*(straight eq expect)*(late eq (1 - expect))*(swapped eq (1 - expect))
  let millivolts = 1000*avg_diff
  echo "duty $sign code: straight $&straight, swapped $&swapped, average $&millivolts mV"

  let peak = 0
  foreach other vdd vss xdut.held_b xdut.latchp
    let across = 99
    let across = maximum(abs(v(dec) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.clk_slow xdut.cmpn xdut.cmpp xdut.head xdut.held_b xdut.latchn xdut.latchp xdut.noden xdut.nodep xdut.swap_b xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(vdd) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.clk_slow xdut.held_b xdut.latchn xdut.latchp xdut.swap_b xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(vss) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.head xdut.latchn xdut.latchp
    let across = 99
    let across = maximum(abs(v(xdut.clk_slow) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.head xdut.noden
    let across = 99
    let across = maximum(abs(v(xdut.cmpn) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.head xdut.nodep
    let across = 99
    let across = maximum(abs(v(xdut.cmpp) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.noden xdut.nodep
    let across = 99
    let across = maximum(abs(v(xdut.head) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.latchn
    let across = 99
    let across = maximum(abs(v(xdut.held_b) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.latchp xdut.noden xdut.nodep
    let across = 99
    let across = maximum(abs(v(xdut.latchn) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.noden xdut.nodep
    let across = 99
    let across = maximum(abs(v(xdut.latchp) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.shiftn xdut.shiftp xdut.swap_b xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(xdut.mn) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.shiftn xdut.shiftp xdut.swap_b xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(xdut.mp) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.swap_b xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(xdut.shiftn) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.swap_b xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(xdut.shiftp) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.swap_slow
    let across = 99
    let across = maximum(abs(v(xdut.swap_b) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  let vmax = vmax + (peak - vmax)*(peak gt vmax)
  let ivcc = ivcc - 500*ivcc_run
  let ivdd = ivdd - 500*ivdd_run
end

echo "vmax_lv = $&vmax"
echo "decisions_ok = $&ok"
echo "i_vdd_ma = $&ivdd"
echo "i_vcc_ma = $&ivcc"
.endc

.end
