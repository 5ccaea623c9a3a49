* ------------------------------------------------------------------------------
* fbdiv_count.sp    Feedback divider counts from a 5 GHz CML stand-in
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include div2.spice
.include cml2cmos.spice
.include div23.spice
.include fcount.spice
.include fbdiv.sp
.param fin=5e9 bit0=1 bit1=0

* ------------------------------------------------------------------ supplies and bias
vcc_dut  vcc_dut 0 {vcc}
vdd_dut  vdd_dut 0 {vdd}
vdd_load vdd     0 {vdd}
vdd_cnt  vdd_cnt 0 {vdd}
vcc_bias vcc     0 {vcc}
ibias    vcc vbt 100u
xbias    vbt vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2

* ------------------------------------------------------------------ CML stand-in for the vcobuf, 200 ohm per side
vsrcp sp 0 sin({vcc-0.2}  0.2 {fin})
vsrcn sn 0 sin({vcc-0.2} -0.2 {fin})
rsrcp sp inp 200
rsrcn sn inn 200

* ------------------------------------------------------------------ divider and its loads
vbit0 p0 0 {bit0*vdd}
vbit1 p1 0 {bit1*vdd}
xdut  inp inn fb f1g25 p0 p1 vbt vcc_dut vdd_dut 0 fbdiv

* Start the latches and the CMOS clocks from a defined state. The balanced operating point, with every
* latch and the converter at mid-swing, does not converge at the corners.
.ic v(xdut.half_p)=1.45    v(xdut.half_n)=1.05    v(xdut.xhalf.mastp)=1.45    v(xdut.xhalf.mastn)=1.05
.ic v(xdut.quarter_p)=1.45 v(xdut.quarter_n)=1.05 v(xdut.xquarter.mastp)=1.45 v(xdut.xquarter.mastn)=1.05
.ic v(xdut.clock)=0 v(xdut.clock1)=0 v(xdut.modulus1)=0 v(fb)=0

* The flip-flops' dynamic nodes float in DC, and at the slow and cold corner only leakage ties them.
.options rshunt=1e9

* PFD flip-flop on fb, the counter counting on the tap
xpfd   pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
xcount f1g25 vdd_cnt 0 count0 count1 count2 count3 count4 vdd_cnt 0 fcount

.control
set num_threads=1
save v(fb) v(inp) v(inn) v(xdut.clock) v(f1g25) v(xdut.quarter_p) v(xdut.quarter_n) v(xdut.half_p) v(xdut.half_n) i(vcc_dut) i(vdd_dut) i(vdd_cnt)

let wrong = 0

* cases: P = 00, 01, 10 and 11 at 5 GHz, then P = 11 at 6 GHz and P = 01 at 4.3 GHz
foreach index 1 2 3 4 5 6
  let bit1 = 0
  let bit0 = 0
  let fin = 5e9
  if $index = 2 or $index = 4 or $index = 5 or $index = 6
    let bit0 = 1
  end
  if $index = 3 or $index = 4 or $index = 5
    let bit1 = 1
  end
  if $index = 5
    let fin = 6e9
  end
  if $index = 6
    let fin = 4.3e9
  end
  alterparam bit0 = $&bit0
  alterparam bit1 = $&bit1
  alterparam fin = $&fin
  reset
  let ratio = 4 * (4 + 2 * bit1 + bit0)
  let tstop = 12e-9 + 7 * ratio / fin
  let tmax = 0.02 / fin
  tran 1p $&tstop 0 $&tmax

  * fb period over three cycles after start-up
  let fb_first = -1
  let fb_last = -1
  meas tran fb_first when v(fb)=0.6 rise=4
  meas tran fb_last when v(fb)=0.6 rise=7
  if fb_first < 0 or fb_last <= fb_first
    echo fbdiv fb edges missing
    quit 1
  end
  let period_ns = (fb_last - fb_first) / 3 * 1e9

  * input cycles in each fb period
  * The window is moved to half an input period before a rising crossing, so that a crossing
  * never sits on its ends whatever the divider's delay.
  let count_min = 1000
  let count_max = 0
  foreach edge 4 5 6
    let start = -1
    let stop = -1
    let first_cross = -1
    meas tran start when v(fb)=0.6 rise=$edge
    let next = $edge + 1
    meas tran stop when v(fb)=0.6 rise=$&next
    meas tran first_cross when v(inp)=v(inn) rise=1 td=$&start
    if first_cross < 0
      echo fbdiv input edge missing
      quit 1
    end
    let shift = first_cross - start - 0.5 / fin
    let start = start + shift
    let stop = stop + shift
    let cycles = 0
    let cross = start
    while cross < stop
      let mark = cross + 1e-13
      let found = -1
      meas tran found when v(inp)=v(inn) rise=1 td=$&mark
      if found <= cross
        echo fbdiv input edge missing
        quit 1
      end
      let cross = found
      if cross < stop
        let cycles = cycles + 1
      end
    end
    if cycles < count_min
      let count_min = cycles
    end
    if cycles > count_max
      let count_max = cycles
    end
  end

  * delay from the causing input edge to fb, stage by stage
  * Each div2 switches on the falling input crossing, the rest on rising edges.
  let fb_edge = fb_first
  let clk_edge = -1
  let quarter_edge = -1
  let half_edge = -1
  let in_edge = -1
  let look = fb_edge - 4 / fin
  meas tran clk_edge when v(xdut.clock)=0.6 rise=1 td=$&look
  let look = clk_edge - 4 / fin
  meas tran quarter_edge when v(xdut.quarter_p)=v(xdut.quarter_n) rise=1 td=$&look
  let look = quarter_edge - 2 / fin
  meas tran half_edge when v(xdut.half_p)=v(xdut.half_n) fall=1 td=$&look
  let look = half_edge - 1 / fin
  meas tran in_edge when v(inp)=v(inn) fall=1 td=$&look
  if clk_edge < 0 or quarter_edge < 0 or half_edge < 0 or in_edge < 0
    echo fbdiv delay edges missing
    quit 1
  end
  if count_min <> ratio or count_max <> ratio
    let wrong = 1
  end

  * duty of the CMOS clock and of the counter tap
  let clock_rise = -1
  let clock_fall = -1
  let clock_next = -1
  let tap_rise = -1
  let tap_fall = -1
  let tap_next = -1
  meas tran clock_rise when v(xdut.clock)=0.6 rise=1 td=$&fb_first
  meas tran clock_fall when v(xdut.clock)=0.6 fall=1 td=$&clock_rise
  meas tran clock_next when v(xdut.clock)=0.6 rise=1 td=$&clock_fall
  meas tran tap_rise when v(f1g25)=0.6 rise=1 td=$&fb_first
  meas tran tap_fall when v(f1g25)=0.6 fall=1 td=$&tap_rise
  meas tran tap_next when v(f1g25)=0.6 rise=1 td=$&tap_fall
  if clock_rise < 0 or clock_fall < 0 or clock_next < 0 or tap_rise < 0 or tap_fall < 0 or tap_next < 0
    echo fbdiv clock edges missing
    quit 1
  end
  let clock_duty_pct = 100 * (clock_fall - clock_rise) / (clock_next - clock_rise)
  let tap_duty_pct = 100 * (tap_fall - tap_rise) / (tap_next - tap_rise)

  let delay_ps = (fb_edge - in_edge) * 1e12
  let half_ps = (half_edge - in_edge) * 1e12
  let quarter_ps = (quarter_edge - half_edge) * 1e12
  let convert_ps = (clk_edge - quarter_edge) * 1e12
  let modular_ps = (fb_edge - clk_edge) * 1e12

  let mhz = fin / 1e6
  set b1 = "$&bit1"
  set b0 = "$&bit0"
  set f = "$&mhz"
  set tag = p{$b1}{$b0}_{$f}mhz
  echo fbdiv_{$tag}_expected = $&ratio
  echo fbdiv_{$tag}_period_ns = $&period_ns
  echo fbdiv_{$tag}_count_min = $&count_min
  echo fbdiv_{$tag}_count_max = $&count_max
  echo fbdiv_{$tag}_delay_ps = $&delay_ps
  echo fbdiv_{$tag}_half_ps = $&half_ps
  echo fbdiv_{$tag}_quarter_ps = $&quarter_ps
  echo fbdiv_{$tag}_convert_ps = $&convert_ps
  echo fbdiv_{$tag}_modular_ps = $&modular_ps
  echo fbdiv_{$tag}_clock_duty_pct = $&clock_duty_pct
  echo fbdiv_{$tag}_tap_duty_pct = $&tap_duty_pct
  meas tran icc avg i(vcc_dut) from=$&fb_first to=$&fb_last
  meas tran idd avg i(vdd_dut) from=$&fb_first to=$&fb_last
  meas tran icount avg i(vdd_cnt) from=$&fb_first to=$&fb_last
  let icc_ma = -icc * 1e3
  let idd_ma = -idd * 1e3
  let icount_ma = -icount * 1e3
  echo fbdiv_{$tag}_icc_ma = $&icc_ma
  echo fbdiv_{$tag}_idd_ma = $&idd_ma
  echo fbdiv_{$tag}_fcount_idd_ma = $&icount_ma
end
if wrong > 0
  echo fbdiv count wrong
  quit 1
end
quit 0
.endc

.end
