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
vxp     xps     0   pulse({vcc-swing} {vcc} 0 {edge} {edge} {duty*period-edge} {period})
vxn     xns     0   pulse({vcc} {vcc-swing} 0 {edge} {edge} {duty*period-edge} {period})
rxp     xps     xp  200
rxn     xns     xn  200

* ---------------------------------------------------------------- limiter outputs, 5 GHz
* The unselected inputs carry 20 mV of opposite averages, so that leakage through the mux shows.
vip     ips     0   sin({vcc-0.19}  0.2 5g)
vin     ins     0   sin({vcc-0.21} -0.2 5g)
vqp     qps     0   sin({vcc-0.21}  0.2 5g 0 0 90)
vqn     qns     0   sin({vcc-0.19} -0.2 5g 0 0 90)
rip     ips     ip  200
rin     ins     in  200
rqp     qps     qp  200
rqn     qns     qn  200

* ---------------------------------------------------------------- logic drivers
* clk is the 125 MHz logic clock. swap is set after the first 100 ns.
vclk    clks    0   pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
rclk    clks    clk 50
vseli   sel_i   0   0
vselq   sel_q   0   0
vswap   swaps   0   pwl(0 0 100n 0 100.03n {vdd})
rswap   swaps   swap 50

* ---------------------------------------------------------------- comparator
xdut xp xn ip in qp qn sel_i sel_q swap clk dec vcc vdd vss dutycmp
cdec    dec     vss 5f

* Start the first pole at the input's mean to save the long initial settling.
.ic v(xdut.avgp)={vcc-swing/2} v(xdut.avgn)={vcc-swing/2}

* The hold latch has no reset, so start it in one state to avoid resolving it at time zero.
.ic v(xdut.held)=0 v(xdut.held_b)={vdd}

.control
set num_threads=1
save v(xdut.avgp) v(xdut.avgn) i(vvcc) i(vvdd) v(clk) v(dec) v(vdd) v(vss) v(xdut.clk_b)
+ v(xdut.cmpn) v(xdut.cmpp) v(xdut.gate_i) v(xdut.gate_q) v(xdut.gate_q_mid) v(xdut.gate_x)
+ v(xdut.gate_x_b) v(xdut.gate_x_b_mid) v(xdut.head) v(xdut.held) v(xdut.held_b) v(xdut.latchn)
+ v(xdut.latchp) v(xdut.noden) v(xdut.nodep) v(xdut.sel_i_slow) v(xdut.sel_q_slow) v(xdut.swap_b)
+ v(xdut.swap_slow)
let ok   = 1
let vmax = 0
let ivcc = 0
let ivdd = 0

* ---------------------------------------------------------------- one code above, then one below
* Decisions are read 2 ns after the last two clock edges of each 100 ns half.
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
  foreach other xdut.clk_b vdd vss
    let across = 99
    let across = maximum(abs(v(clk) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.head xdut.latchn xdut.latchp vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.clk_b) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.head xdut.noden vdd
    let across = 99
    let across = maximum(abs(v(xdut.cmpn) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.head xdut.nodep vdd
    let across = 99
    let across = maximum(abs(v(xdut.cmpp) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.held_b vdd vss
    let across = 99
    let across = maximum(abs(v(dec) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.gate_q xdut.gate_q_mid xdut.sel_i_slow vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.gate_i) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.gate_q_mid xdut.sel_q_slow vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.gate_q) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.sel_q_slow vss
    let across = 99
    let across = maximum(abs(v(xdut.gate_q_mid) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.gate_x_b vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.gate_x) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.gate_x_b_mid xdut.sel_i_slow xdut.sel_q_slow vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.gate_x_b) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.sel_i_slow xdut.sel_q_slow vdd
    let across = 99
    let across = maximum(abs(v(xdut.gate_x_b_mid) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.noden xdut.nodep vdd
    let across = 99
    let across = maximum(abs(v(xdut.head) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.held_b xdut.latchp vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.held) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.latchn vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.held_b) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.latchp xdut.noden xdut.nodep vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.latchn) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.noden xdut.nodep vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.latchp) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd
    let across = 99
    let across = maximum(abs(v(xdut.noden) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd
    let across = 99
    let across = maximum(abs(v(xdut.nodep) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.sel_i_slow) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.sel_q_slow) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other xdut.swap_slow vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.swap_b) - v($other)))
    let peak = peak + (across - peak)*(across gt peak)
  end
  foreach other vdd vss
    let across = 99
    let across = maximum(abs(v(xdut.swap_slow) - v($other)))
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
