* ------------------------------------------------------------------------------
* div23.sp    Two-cell modular divider on a CMOS clock
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include div23.spice
.param fclk=1.25e9 bit0=1 bit1=0

* The dynamic nodes of the cells float in DC.
.options rshunt=1e9

* ------------------------------------------------------------------ supplies
vdd_first first 0 {vdd}
vdd_last  last  0 {vdd}
vdd_load  vdd   0 {vdd}

* ------------------------------------------------------------------ clock through a kit buffer, as from cml2cmos
vclk  clk_src 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/fclk-30p} {1/fclk})
xclk  clk clk_src vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------ cells as in fbdiv and the PFD flip-flop on fb
vbit0 p0 0 {bit0*vdd}
vbit1 p1 0 {bit1*vdd}
xcell0 clk    modulus1 p0 clock1 fb       first 0 div23
xcell1 clock1 last     p1 clock2 modulus1 last  0 div23
xpfd   pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1
.ic v(clock1)=0 v(clock2)=0 v(modulus1)=0 v(fb)=0

.control
set num_threads=1
let wrong = 0
save v(fb) v(clk) i(vdd_first) i(vdd_last)

* every ratio at the ends of the clock range, then 2 GHz for margin
foreach megahertz 1075 1500 2000
  foreach code 0 1 2 3
    let fclk = $megahertz * 1e6
    let bit0 = $code % 2
    let bit1 = floor($code / 2)
    alterparam fclk = $&fclk
    alterparam bit0 = $&bit0
    alterparam bit1 = $&bit1
    reset
    let expected = 4 + 2 * bit1 + bit0
    let tstop = (8 * expected + 6) / fclk
    let tmax = 0.02 / fclk
    tran 1p $&tstop 0 $&tmax

    let fb_first = -1
    let fb_last = -1
    meas tran fb_first when v(fb)=0.6 rise=3
    meas tran fb_last when v(fb)=0.6 rise=7
    if fb_first < 0 or fb_last <= fb_first
      echo div23 fb edges missing
      quit 1
    end
    let ratio = (fb_last - fb_first) / 4 * fclk
    if abs(ratio - expected) > 0.01
      let wrong = 1
    end

    * delay from the clock edge to fb, high time of fb
    let look = fb_first - 1 / fclk
    let clock_edge = -1
    let fb_fall = -1
    meas tran clock_edge when v(clk)=0.6 rise=1 td=$&look
    meas tran fb_fall when v(fb)=0.6 fall=1 td=$&fb_first
    if clock_edge < 0 or fb_fall < 0
      echo div23 edges missing
      quit 1
    end
    meas tran first avg i(vdd_first) from=$&fb_first to=$&fb_last
    meas tran last avg i(vdd_last) from=$&fb_first to=$&fb_last
    let delay_ps = (fb_first - clock_edge) * 1e12
    let high_ps = (fb_fall - fb_first) * 1e12
    let first_ma = -first * 1e3
    let last_ma = -last * 1e3
    set tag = clock{$megahertz}_n$&expected
    echo div23_{$tag}_ratio = $&ratio
    echo div23_{$tag}_delay_ps = $&delay_ps
    echo div23_{$tag}_fb_high_ps = $&high_ps
    echo div23_{$tag}_first_idd_ma = $&first_ma
    echo div23_{$tag}_last_idd_ma = $&last_ma
  end
end
if wrong > 0
  echo div23 ratio wrong
  quit 1
end
quit 0
.endc

.end
