* ------------------------------------------------------------------------------
* fcount.sp    Gated five-bit ripple prescaler, bursts at 1.25 and 1.5 GHz
* ------------------------------------------------------------------------------

.include tt.inc
.include sg13g2_stdcell.spice
.include fcount.spice
.param fclk=1.25e9
.param tclr={341/fclk+100n}

* ------------------------------------------------------------------ supplies
vdd_dut vdd_dut 0 {vdd}
vdd_drv vdd     0 {vdd}

* ------------------------------------------------------------------ clock, enable and clear through kit cells
* The clock comes through the fbdiv tap inverter. en has one burst of 45 clock periods, which wraps the
* five bits, and sixteen short bursts whose edges step through the clock period by 1/16.
vclk  clk_src 0 pulse(0 {vdd} 0.1n 30p 30p {0.5/fclk-30p} {1/fclk})
xclk  clk clk_src vdd 0 sg13g2_inv_1
ven   en_src  0 pwl(0 0 {6/fclk} 0 {6/fclk+40p} {vdd} {51.1875/fclk} {vdd} {51.1875/fclk+40p} 0
+ {63/fclk} 0 {63/fclk+40p} {vdd} {66.1875/fclk} {vdd} {66.1875/fclk+40p} 0 {78.0625/fclk} 0 {78.0625/fclk+40p} {vdd} {82.5/fclk} {vdd} {82.5/fclk+40p} 0
+ {94.125/fclk} 0 {94.125/fclk+40p} {vdd} {99.8125/fclk} {vdd} {99.8125/fclk+40p} 0 {112.188/fclk} 0 {112.188/fclk+40p} {vdd} {118.125/fclk} {vdd} {118.125/fclk+40p} 0
+ {130.25/fclk} 0 {130.25/fclk+40p} {vdd} {133.438/fclk} {vdd} {133.438/fclk+40p} 0 {145.312/fclk} 0 {145.312/fclk+40p} {vdd} {149.75/fclk} {vdd} {149.75/fclk+40p} 0
+ {162.375/fclk} 0 {162.375/fclk+40p} {vdd} {167.062/fclk} {vdd} {167.062/fclk+40p} 0 {179.438/fclk} 0 {179.438/fclk+40p} {vdd} {185.375/fclk} {vdd} {185.375/fclk+40p} 0
+ {197.5/fclk} 0 {197.5/fclk+40p} {vdd} {201.688/fclk} {vdd} {201.688/fclk+40p} 0 {214.562/fclk} 0 {214.562/fclk+40p} {vdd} {219/fclk} {vdd} {219/fclk+40p} 0
+ {231.625/fclk} 0 {231.625/fclk+40p} {vdd} {237.312/fclk} {vdd} {237.312/fclk+40p} 0 {249.688/fclk} 0 {249.688/fclk+40p} {vdd} {256.625/fclk} {vdd} {256.625/fclk+40p} 0
+ {269.75/fclk} 0 {269.75/fclk+40p} {vdd} {273.938/fclk} {vdd} {273.938/fclk+40p} 0 {286.812/fclk} 0 {286.812/fclk+40p} {vdd} {291.25/fclk} {vdd} {291.25/fclk+40p} 0
+ {303.875/fclk} 0 {303.875/fclk+40p} {vdd} {309.562/fclk} {vdd} {309.562/fclk+40p} 0 {322.938/fclk} 0 {322.938/fclk+40p} {vdd} {329.875/fclk} {vdd} {329.875/fclk+40p} 0)
vclr  clr_src 0 pwl(0 {vdd} 2n {vdd} 2.05n 0 {tclr} 0 {tclr+50p} {vdd} {tclr+2n} {vdd} {tclr+2.05n} 0)
xen   en  en_src  vdd 0 sg13g2_buf_1
xclr  clr clr_src vdd 0 sg13g2_buf_1

* ------------------------------------------------------------------ counter and the logic's input load
xdut clk en clr q0 q1 q2 q3 q4 vdd_dut 0 fcount
cq0 q0 0 5f
cq1 q1 0 5f
cq2 q2 0 5f
cq3 q3 0 5f
cq4 q4 0 5f

.control
set num_threads=1
let wrong = 0
save v(q0) v(q1) v(q2) v(q3) v(q4) v(clk) v(en) i(vdd_dut)

foreach megahertz 1250 1500
  let fclk = $megahertz * 1e6
  alterparam fclk = $&fclk
  reset
  let tstop = 341 / fclk + 106e-9
  tran 5p $&tstop 0 10p

  let previous = 0
  let bursts_wrong = 0
  let unclean = 0
  let edges_total = 0
  let counted_total = 0
  foreach burst 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17
    let rise = -1
    let fall = -1
    meas tran rise when v(en)=0.6 rise=$burst
    meas tran fall when v(en)=0.6 fall=$burst
    if rise < 0 or fall <= rise
      echo fcount en edges missing
      quit 1
    end

    * clock falling edges in the burst; an edge within 80 ps of an en edge may fall either way
    let fewest = 0
    let most = 0
    let mark = rise - 200e-12
    while mark < fall + 200e-12
      let edge = -1
      meas tran edge when v(clk)=0.6 fall=1 td=$&mark
      if edge < 0
        break
      end
      if edge > rise + 80e-12 and edge < fall - 80e-12
        let fewest = fewest + 1
      end
      if edge > rise - 80e-12 and edge < fall + 80e-12
        let most = most + 1
      end
      let mark = edge + 10e-12
    end

    * read the bits while stopped
    let when = fall + 10 / fclk
    let value = 0
    let weight = 1
    foreach k 0 1 2 3 4
      let bit = -1
      meas tran bit find v(q$k) at=$&when
      if bit < -0.5
        echo fcount read failed
        quit 1
      end
      if bit > 0.3 and bit < 0.9
        let unclean = unclean + 1
      end
      if bit > 0.6
        let value = value + weight
      end
      let weight = weight * 2
    end

    * the increment modulo 32 must match a count between fewest and most
    let step = value - previous
    let step = step - 32 * floor(step / 32)
    let matched = 0
    let n = fewest
    while n <= most
      let left = n - step
      if abs(left - 32 * floor(left / 32 + 0.5)) < 0.5
        let matched = 1
        let counted = n
      end
      let n = n + 1
    end
    if matched = 0
      let bursts_wrong = bursts_wrong + 1
      echo burst $burst at $&rise value $&value previous $&previous edges $&fewest to $&most
    else
      let counted_total = counted_total + counted
    end
    let edges_total = edges_total + fewest
    let previous = value
    if $burst = 1
      let first_count = value
      let first_edges = fewest
    end
  end

  * still held 100 ns later, then cleared
  let held = 0
  let cleared = 0
  let weight = 1
  let late = fall + 10 / fclk + 100e-9
  let after = 341 / fclk + 100e-9 + 4e-9
  foreach k 0 1 2 3 4
    let bit = -1
    let bit_clear = -1
    meas tran bit find v(q$k) at=$&late
    meas tran bit_clear find v(q$k) at=$&after
    if bit < -0.5 or bit_clear < -0.5
      echo fcount read failed
      quit 1
    end
    if bit > 0.6
      let held = held + weight
    end
    if bit_clear > 0.6
      let cleared = cleared + weight
    end
    let weight = weight * 2
  end

  let idd = 1
  let idd_stop = 1
  meas tran idd avg i(vdd_dut) from=10n to=30n
  let quiet = fall + 2 / fclk
  let quiet_end = fall + 10 / fclk + 90e-9
  meas tran idd_stop avg i(vdd_dut) from=$&quiet to=$&quiet_end
  let idd_clear = 1
  let cleared_start = after - 1e-9
  meas tran idd_clear avg i(vdd_dut) from=$&cleared_start to=$&after
  if idd > 0 or idd_stop > 0 or idd_clear > 0
    echo fcount current measurement failed
    quit 1
  end
  if bursts_wrong > 0 or unclean > 0 or abs(held - previous) > 0.5 or cleared > 0.5
    let wrong = 1
  end
  let idd_ma = -idd * 1e3
  let idd_stop_ma = -idd_stop * 1e3
  let idd_clear_ma = -idd_clear * 1e3
  set tag = clock$megahertz
  echo fcount_{$tag}_long_burst_edges = $&first_edges
  echo fcount_{$tag}_long_burst_count = $&first_count
  echo fcount_{$tag}_edges_total = $&edges_total
  echo fcount_{$tag}_counted_total = $&counted_total
  echo fcount_{$tag}_bursts_wrong = $&bursts_wrong
  echo fcount_{$tag}_unclean_bits = $&unclean
  echo fcount_{$tag}_count_after_100ns = $&held
  echo fcount_{$tag}_count_read = $&previous
  echo fcount_{$tag}_count_cleared = $&cleared
  echo fcount_{$tag}_idd_ma = $&idd_ma
  echo fcount_{$tag}_idd_stopped_ma = $&idd_stop_ma
  echo fcount_{$tag}_idd_cleared_ma = $&idd_clear_ma
end
if wrong > 0
  echo fcount count wrong
  quit 1
end
quit 0
.endc

.end
