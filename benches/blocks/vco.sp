* ------------------------------------------------------------------------------
* vco.sp    Oscillator at typical, middle code
* ------------------------------------------------------------------------------

.include tt.inc
.include vco.spice
.include vcobuf.spice
.include coil.sp

* ------------------------------------------------------------------ supplies
Vcco vcco 0 {vcc}
Vccb vccb 0 {vcc}
Vdd  vdd  0 {vdd}
Ibias vccb vbt 100u
XMbias vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ------------------------------------------------------------------ controls
Vset vset 0 dc 0.45 ac 1
Rset vset vtune 1k
Vb0  b0  0 {vdd}
Vb1  b1  0 {vdd}
Vb2  b2  0 {vdd}
Vb3  b3  0 {vdd}
Vb4  b4  0 0
Vb0n b0n 0 0
Vb1n b1n 0 0
Vb2n b2n 0 0
Vb3n b3n 0 0
Vb4n b4n 0 {vdd}

* ------------------------------------------------------------------ tank and loads
XL lp ln vcco 0 coil q=10
XV lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcco vdd 0 vco
XB1 lp ln divp divn vbt vccb 0 vcobuf
XB2 lp ln dblp dbln vbt vccb 0 vcobuf
Cdivp divp 0 40f
Cdivn divn 0 40f
Cdblp dblp 0 40f
Cdbln dbln 0 40f

.ic v(lp)={vcc+0.02} v(ln)={vcc-0.02}

.control
set num_threads=1

* operating point
op
let i_vco_ma = -i(vcco)*1e3
let i_vdd_ma = -i(vdd)*1e3
let v_tail = v(xv.tail)
let v_vbb = v(xv.vbb)
echo "i_vco_ma = $&i_vco_ma"
echo "i_vdd_ma = $&i_vdd_ma"
echo "v_tail = $&v_tail"
echo "v_vbb = $&v_vbb"

* tuning-node capacitance behind the 1k feed, read at 1 MHz
alter vset dc = 0.15
ac lin 1 1e6 1e6
let c_tune_0p15_pf = imag(-i(vset)/v(vtune))/(2*pi*1e6)*1e12
echo "c_tune_0p15_pf = $&c_tune_0p15_pf"
alter vset dc = 0.45
ac lin 1 1e6 1e6
let c_tune_0p45_pf = imag(-i(vset)/v(vtune))/(2*pi*1e6)*1e12
echo "c_tune_0p45_pf = $&c_tune_0p45_pf"
alter vset dc = 0.75
ac lin 1 1e6 1e6
let c_tune_0p75_pf = imag(-i(vset)/v(vtune))/(2*pi*1e6)*1e12
echo "c_tune_0p75_pf = $&c_tune_0p75_pf"
alter vset dc = 0.45

* oscillation
tran 2p 4n 0 2p
let vd = v(lp) - v(ln)
meas tran t_first when vd=0 rise=6
meas tran t_last when vd=0 rise=16
meas tran vd_max max vd from=2n to=4n
meas tran vd_min min vd from=2n to=4n
if t_last > t_first
  let f_ghz = 10/(t_last - t_first)/1e9
  let amp_mv = (vd_max - vd_min)/4*1e3
  echo "f_ghz = $&f_ghz"
  echo "tank_amp_mv = $&amp_mv"
else
  echo "oscillation measure failed"
  quit 1
end
quit 0
.endc
.end
