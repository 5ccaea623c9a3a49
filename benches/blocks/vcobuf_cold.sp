* ------------------------------------------------------------------------------
* vcobuf_cold.sp    Tail headroom of the tank buffer, slow and cold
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
.include vco.spice
.include vcobuf.spice
.include coil.sp

* ---------------------------------------------------------------- supplies and bias stand-in
Vcco  vcco 0 {vcc}
Vccb  vccb 0 {vcc}
Vdd   vdd  0 {vdd}
Ibias vccb vbt 100u
XMbias vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ---------------------------------------------------------------- controls
* band 15 at the middle of the tuning range
Vset vtune 0 dc 0.45
Vb0  d0  0 {vdd}
Vb1  d1  0 {vdd}
Vb2  d2  0 {vdd}
Vb3  d3  0 {vdd}
Vb4  d4  0 0
Vb0n dn0 0 0
Vb1n dn1 0 0
Vb2n dn2 0 0
Vb3n dn3 0 0
Vb4n dn4 0 {vdd}
Rb0  d0  b0  2k
Rb1  d1  b1  2k
Rb2  d2  b2  2k
Rb3  d3  b3  2k
Rb4  d4  b4  2k
Rb0n dn0 b0n 2k
Rb1n dn1 b1n 2k
Rb2n dn2 b2n 2k
Rb3n dn3 b3n 2k
Rb4n dn4 b4n 2k

* ---------------------------------------------------------------- oscillator with both buffers
XL1 lp ln vcco 0 coil q=10
XV1 lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcco vdd 0 vco
XB1 lp ln divp divn vbt vccb 0 vcobuf
XB2 lp ln dblp dbln vbt vccb 0 vcobuf
Cdivp divp 0 40f
Cdivn divn 0 40f
Cdblp dblp 0 40f
Cdbln dbln 0 40f

.ic v(lp)={vcc+0.02} v(ln)={vcc-0.02}

.control
set num_threads=1
tran 2p 8n 0 2p
let vout = v(divp) - v(divn)
meas tran tail_min  min v(xb1.cmle) from=6n to=8n
meas tran tail_avg  avg v(xb1.cmle) from=6n to=8n
meas tran out_max   max vout        from=6n to=8n
meas tran tank_max  max v(lp)       from=6n to=8n
if (out_max > 0.05)
  let swing_mv = out_max*1e3
  echo "tail_min_v = $&tail_min"
  echo "tail_avg_v = $&tail_avg"
  echo "swing_mv = $&swing_mv"
  echo "tank_max_v = $&tank_max"
else
  echo "oscillation measure failed"
  quit 1
end
quit 0
.endc
.end
