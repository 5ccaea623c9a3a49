* dutycmp_swap.sp    Swap and hold of the duty comparator
* ------------------------------------------------------------------------------

.include tt.inc
.include dutycmp.spice

.param xsign = 1
.param step  = 2m

* ---------------------------------------------------------------- supplies
vvcc    vcc     0   {vcc}
vvdd    vdd     0   {vdd}
vvss    vss     0   0

* ---------------------------------------------------------------- input held at a set average
vxp     xp      0   {vcc-0.2+xsign*step/2}
vxn     xn      0   {vcc-0.2-xsign*step/2}

* ---------------------------------------------------------------- logic drivers
* swap is set in the second half of the run
vclk    clks    0   pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
rclk    clks    clk 50
vswap   swaps   0   pulse(0 {vdd} 64n 30p 30p 63.97n 128n)
rswap   swaps   swap 50

xdut xp xn swap clk dec vcc vdd vss dutycmp
cdec    dec     vss 5f

.ic v(xdut.avgp)={vcc-0.2} v(xdut.avgn)={vcc-0.2}
.ic v(dec)=0 v(xdut.held_b)={vdd}

.control
set num_threads=1
let ok = 1

* ---------------------------------------------------------------- both signs
* A swap that does not swap, or a hold that loses its state, fails one of the reads.
foreach sign 1 -1
  alterparam xsign = $sign
  reset
  tran 50p 128n
  let expect = $sign gt 0
  foreach at 52n 60n
    let reading = -99
    meas tran reading find v(dec) at=$at
    let ok = ok*(reading gt -1)*((reading gt vdd[0]/2) eq expect)
  end
  foreach at 116n 124n
    let reading = -99
    meas tran reading find v(dec) at=$at
    let ok = ok*(reading gt -1)*((reading gt vdd[0]/2) eq (1 - expect))
  end
end

echo "swap_ok = $&ok"
.endc

.end
