* div2.sp    CML divide-by-2 at 5 and 6 GHz

.include tt.inc
.include div2.spice
.param fin=5e9

* ------------------------------------------------------------------ supplies and bias
vcc_dut  vcc_dut 0 {vcc}
vcc_load vcc     0 {vcc}
ibias    vcc vbt 100u
xbias    vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2

* ------------------------------------------------------------------ CML source, 200 ohm per side
vsrcp sp 0 sin({vcc-0.2}  0.2 {fin})
vsrcn sn 0 sin({vcc-0.2} -0.2 {fin})
rsrcp sp clkp 200
rsrcn sn clkn 200

* ------------------------------------------------------------------ device and its next stage
xdut  clkp clkn outp outn vbt vcc_dut 0 div2
xload outp outn nextp nextn vbt vcc 0 div2

.control
set num_threads=1
foreach megahertz 5000 6000
  let fin = $megahertz * 1e6
  alterparam fin = $&fin
  reset
  tran 1p 12n

  let edge1 = -1
  let edge2 = -1
  let swing = -1
  let icc = 1
  meas tran edge1 when v(outp)=v(outn) rise=8
  meas tran edge2 when v(outp)=v(outn) rise=12
  let diff = v(outp) - v(outn)
  meas tran swing pp diff from=6n to=12n
  meas tran icc avg i(vcc_dut) from=6n to=12n
  if edge1 < 0 or edge2 <= edge1 or swing < 0 or icc > 0
    echo div2 measurement failed
    quit 1
  end

  * swing is given as peak differential
  let ratio = (edge2 - edge1) / 4 * fin
  let swing_mv = swing * 500
  let icc_ma = -icc * 1e3
  set tag = in$megahertz
  echo div2_{$tag}_ratio = $&ratio
  echo div2_{$tag}_swing_mv = $&swing_mv
  echo div2_{$tag}_icc_ma = $&icc_ma
end
quit 0
.endc

.end
