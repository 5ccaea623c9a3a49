* fcount.sp    Gated ripple counter, 100 ns at 1.25 and 1.5 GHz

.include tt.inc
.include sg13g2_stdcell.spice
.include fcount.spice
.param fclk=1.25e9 ton=5.4n

* ------------------------------------------------------------------ supplies
vdd_dut vdd_dut 0 {vdd}
vdd_drv vdd     0 {vdd}

* ------------------------------------------------------------------ clock and controls through kit buffers
* en is high for 100 ns, so fclk times 100 ns rising edges of clk fall inside
vclk  clk_src 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/fclk-30p} {1/fclk})
ven   en_src  0 pwl(0 0 {ton} 0 {ton+50p} {vdd} {ton+100n} {vdd} {ton+100.05n} 0)
vclr  clr_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 116n 0 116.05n {vdd} 118n {vdd} 118.05n 0)
xclk  clk clk_src vdd 0 sg13g2_buf_2
xen   en  en_src  vdd 0 sg13g2_buf_1
xclr  clr clr_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------ counter and its reader load
xdut clk en clr q0 q1 q2 q3 q4 q5 q6 q7 q8 q9 vdd_dut 0 fcount
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f
cq5 q5 0 5f
cq6 q6 0 5f
cq7 q7 0 5f
cq8 q8 0 5f
cq9 q9 0 5f

.control
set num_threads=1
let wrong = 0
save v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9) i(vdd_dut) v(clk) v(en)

* cases: en edges in the clock-low phase at 1.25 and 1.5 GHz, then in the clock-high phase
foreach index 1 2 3
  let megahertz = 1250
  set tag = clock1250
  alterparam ton = 5.4n
  if $index = 2
    let megahertz = 1500
    set tag = clock1500
    alterparam ton = 5.25n
  end
  if $index = 3
    set tag = clock1250_gate_high
    alterparam ton = 5.1n
  end
  let fclk = megahertz * 1e6
  alterparam fclk = $&fclk
  reset
  tran 10p 122n

  * read the count stopped, still stopped, and cleared
  let failed = 0
  foreach when 110n 115n 121n
    let count = 0
    let weight = 1
    foreach k 0 1 2 3 4 5 6 7 8 9
      let bit = -1
      meas tran bit find v(q$k) at=$when
      if bit < -0.5
        let failed = 1
      end
      if bit > 0.6
        let count = count + weight
      end
      let weight = weight * 2
    end
    if $when = 110n
      let count_stopped = count
    end
    if $when = 115n
      let count_held = count
    end
    if $when = 121n
      let count_cleared = count
    end
  end

  let idd = 1
  let idd_stop = 1
  meas tran idd avg i(vdd_dut) from=10n to=100n
  meas tran idd_stop avg i(vdd_dut) from=108n to=115n
  if failed > 0 or idd > 0 or idd_stop > 0
    echo fcount measurement failed
    quit 1
  end
  let expected = fclk * 100e-9
  if abs(count_stopped - expected) > 0.5 or abs(count_held - expected) > 0.5 or count_cleared > 0.5
    let wrong = 1
  end
  let idd_ma = -idd * 1e3
  let idd_stop_ua = -idd_stop * 1e6
  echo fcount_{$tag}_expected = $&expected
  echo fcount_{$tag}_count = $&count_stopped
  echo fcount_{$tag}_count_held = $&count_held
  echo fcount_{$tag}_count_cleared = $&count_cleared
  echo fcount_{$tag}_idd_ma = $&idd_ma
  echo fcount_{$tag}_idd_stopped_ua = $&idd_stop_ua
end
if wrong > 0
  echo fcount count wrong
  quit 1
end
quit 0
.endc

.end
