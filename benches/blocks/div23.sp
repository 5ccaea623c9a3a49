* div23.sp    Two-cell modular divider on a CMOS clock

.include tt.inc
.include sg13g2_stdcell.spice
.include div23.spice
.param fclk=1.25e9

* ------------------------------------------------------------------ supplies
vdd_first first 0 {vdd}
vdd_last  last  0 {vdd}
vdd_load  vdd   0 {vdd}

* ------------------------------------------------------------------ clock through a kit buffer, P = 01
vclk  clk_src 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/fclk-30p} {1/fclk})
xclk  clk clk_src vdd 0 sg13g2_buf_2

* ------------------------------------------------------------------ cells and the PFD flip-flop on fb
xcell0 clk    modulus1 vdd clock1 fb       first 0 div23
xcell1 clock1 last     0   clock2 modulus1 last  0 div23
xpfd   pfd_q pfd_qn fb vdd vdd vdd 0 sg13g2_dfrbp_1

.control
set num_threads=1
save v(fb) v(clk) i(vdd_first) i(vdd_last)
foreach megahertz 1125 1250 1500 2000 2500 3000
  let fclk = $megahertz * 1e6
  alterparam fclk = $&fclk
  reset
  let tstop = 40 / fclk
  let tmax = 0.02 / fclk
  tran 1p $&tstop 0 $&tmax

  let fb2 = -1
  let fb6 = -1
  meas tran fb2 when v(fb)=0.6 rise=2
  meas tran fb6 when v(fb)=0.6 rise=6
  meas tran first avg i(vdd_first) from=$&fb2 to=$&fb6
  meas tran last avg i(vdd_last) from=$&fb2 to=$&fb6
  let ratio = 0
  if fb2 > 0 and fb6 > fb2
    let ratio = (fb6 - fb2) / 4 * fclk
  end

  * delay from the clock edge to fb
  let look = fb2 - 1 / fclk
  let clock_edge = -1
  meas tran clock_edge when v(clk)=0.6 rise=1 td=$&look
  let delay_ps = (fb2 - clock_edge) * 1e12
  let first_ma = -first * 1e3
  let last_ma = -last * 1e3
  set tag = clock$megahertz
  echo div23_{$tag}_ratio = $&ratio
  echo div23_{$tag}_delay_ps = $&delay_ps
  echo div23_{$tag}_first_idd_ma = $&first_ma
  echo div23_{$tag}_last_idd_ma = $&last_ma
end
quit 0
.endc

.end
