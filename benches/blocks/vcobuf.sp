* ------------------------------------------------------------------------------
* vcobuf.sp    Tank buffers on the oscillator, loaded against bare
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
Vset vtune 0 dc 0.45

* band 15, each bit and its complement from register outputs of about 2 kOhm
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

* ------------------------------------------------------------------ loaded oscillator
* The first buffer drives the divider clock input, the second the doubler
* follower and the bypass stage. Each is stood in by 40 fF a side.
XL1 lp ln vcco 0 coil q=10
XV1 lp ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcco vdd 0 vco
XB1 lp ln divp divn vbt vccb 0 vcobuf
XB2 lp ln dblp dbln vbt vccb 0 vcobuf
Cdivp divp 0 40f
Cdivn divn 0 40f
Cdblp dblp 0 40f
Cdbln dbln 0 40f

* ------------------------------------------------------------------ bare oscillator
XL2 bp bn vcco 0 coil q=10
XV2 bp bn vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcco vdd 0 vco

.ic v(lp)={vcc+0.02} v(ln)={vcc-0.02} v(bp)={vcc+0.02} v(bn)={vcc-0.02}

.control
set num_threads=1
op
let i_vcobuf_ma = -i(vccb)*1e3/2
echo "i_vcobuf_ma = $&i_vcobuf_ma"

tran 2p 5n 0 2p
let vl = v(lp) - v(ln)
let vb = v(bp) - v(bn)
meas tran tl1 when vl=0 rise=11
meas tran tl2 when vl=0 rise=21
meas tran tb1 when vb=0 rise=11
meas tran tb2 when vb=0 rise=21
meas tran div_hi max v(divp) from=3n to=5n
meas tran div_lo min v(divp) from=3n to=5n
meas tran dbl_hi max v(dblp) from=3n to=5n
meas tran dbl_lo min v(dblp) from=3n to=5n
meas tran div_cm avg v(divp) from=3n to=5n
meas tran vcc_avg avg v(vccb) from=3n to=5n
meas tran amp_l max vl from=3n to=5n
meas tran amp_b max vb from=3n to=5n
if (tl2 > tl1) & (tb2 > tb1)
  let f_loaded_ghz = 10/(tl2 - tl1)/1e9
  let f_bare_ghz = 10/(tb2 - tb1)/1e9
  let shift_mhz = (f_loaded_ghz - f_bare_ghz)*1e3
  let swing_div_mv = (div_hi - div_lo)*1e3
  let swing_dbl_mv = (dbl_hi - dbl_lo)*1e3
  let cm_below_vcc_mv = (vcc_avg - div_cm)*1e3
  let amp_loaded_mv = amp_l/2*1e3
  let amp_bare_mv = amp_b/2*1e3
  echo "f_loaded_ghz = $&f_loaded_ghz"
  echo "f_bare_ghz = $&f_bare_ghz"
  echo "shift_mhz = $&shift_mhz"
  echo "swing_div_mv = $&swing_div_mv"
  echo "swing_dbl_mv = $&swing_dbl_mv"
  echo "cm_below_vcc_mv = $&cm_below_vcc_mv"
  echo "amp_loaded_mv = $&amp_loaded_mv"
  echo "amp_bare_mv = $&amp_bare_mv"
else
  echo "oscillation measure failed"
  quit 1
end
quit 0
.endc
.end
