* ------------------------------------------------------------------------------
* cml2cmos.sp    CML to CMOS converter at 1.075 to 1.5 GHz
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include cml2cmos.spice
.include div23.spice
.param fin=1.25e9 swing=0.4

* The flip-flops' dynamic nodes float in DC, and at the slow and cold corner only leakage ties them.
.options rshunt=1e9

* ------------------------------------------------------------------ supplies and bias
vcc_dut  vcc_dut 0 {vcc}
vdd_dut  vdd_dut 0 {vdd}
vdd_load vdd     0 {vdd}
vcc_bias vcc     0 {vcc}
ibias    vcc vbt 100u
xbias    vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2

* ------------------------------------------------------------------ CML stand-in, 30 ps edges behind 200 ohm
vsrcp sp 0 pulse({vcc} {vcc-swing} 0.2n 30p 30p {0.5/fin-30p} {1/fin})
vsrcn sn 0 pulse({vcc-swing} {vcc} 0.2n 30p 30p {0.5/fin-30p} {1/fin})
rsrcp sp inp 200
rsrcn sn inn 200

* ------------------------------------------------------------------ converter, first MMD cell and the counter tap
xdut  inp inn out vbt vcc_dut vdd_dut 0 cml2cmos
xcell out vdd vdd clock1 modulus vdd 0 div23
xtap  tap out vdd 0 sg13g2_inv_1

.control
set num_threads=1
let wrong = 0

* cases: 400 and 250 mV at 1.25 GHz, then 250 mV at both ends of the clock range
foreach index 1 2 3 4
  let millivolts = 250
  let megahertz = 1250
  if $index = 1
    let millivolts = 400
  end
  if $index = 3
    let megahertz = 1500
  end
  if $index = 4
    let megahertz = 1075
  end
  let volts = millivolts / 1000
  let hertz = megahertz * 1e6
  alterparam swing = $&volts
  alterparam fin = $&hertz
  reset
  tran 1p 20n 0 10p

  let rise1 = -1
  let fall1 = -1
  let rise2 = -1
  meas tran rise1 when v(out)=0.6 rise=10
  meas tran fall1 when v(out)=0.6 fall=1 td=$&rise1
  meas tran rise2 when v(out)=0.6 rise=1 td=$&fall1
  let look = rise1 - 1 / hertz
  let source = -1
  let idd = 1
  meas tran source when v(inp)=v(inn) rise=1 td=$&look
  meas tran low min v(out) from=10n to=20n
  meas tran high max v(out) from=10n to=20n
  meas tran idd avg i(vdd_dut) from=10n to=20n
  meas tran vdd_level avg v(vdd_dut) from=10n to=20n
  meas tran icc avg i(vcc_dut) from=10n to=20n
  if rise1 < 0 or fall1 < 0 or rise2 < 0 or source < 0 or idd > 0
    echo cml2cmos measurement failed
    quit 1
  end

  let duty_pct = 100 * (fall1 - rise1) / (rise2 - rise1)
  let delay_ps = (rise1 - source) * 1e12
  let idd_ma = -idd * 1e3
  let icc_ma = -icc * 1e3
  if abs(duty_pct - 50) > 5 or low > 0.1 or high < vdd_level - 0.1
    let wrong = 1
  end
  set clock = "$&megahertz"
  set swing = "$&millivolts"
  set tag = clock{$clock}_swing{$swing}
  echo cml2cmos_{$tag}_duty_pct = $&duty_pct
  echo cml2cmos_{$tag}_delay_ps = $&delay_ps
  echo cml2cmos_{$tag}_low_v = $&low
  echo cml2cmos_{$tag}_high_v = $&high
  echo cml2cmos_{$tag}_idd_ma = $&idd_ma
  echo cml2cmos_{$tag}_icc_ma = $&icc_ma
end
if wrong > 0
  echo cml2cmos output out of range
  quit 1
end
quit 0
.endc

.end
