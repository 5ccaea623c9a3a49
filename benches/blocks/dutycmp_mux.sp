dutycmp block testbench for the input mux
* ------------------------------------------------------------------------------
* dutycmp_mux.sp    Select and swap decoding of the duty comparator
* ------------------------------------------------------------------------------

.include tt.inc
.include dutycmp.spice

* Averages in volts, differential, of the three inputs
.param xsign = 1 isign = -1 qsign = 1
.param step  = 2m

* ---------------------------------------------------------------- supplies
vvcc    vcc     0   {vcc}
vvdd    vdd     0   {vdd}
vvss    vss     0   0

* ---------------------------------------------------------------- inputs held at set averages
vxp     xp      0   {vcc-0.2+xsign*step/2}
vxn     xn      0   {vcc-0.2-xsign*step/2}
vip     ip      0   {vcc-0.2+isign*step/2}
vin     in      0   {vcc-0.2-isign*step/2}
vqp     qp      0   {vcc-0.2+qsign*step/2}
vqn     qn      0   {vcc-0.2-qsign*step/2}

* ---------------------------------------------------------------- logic drivers
* XOR, then I, then Q, 128 ns each, with swap set in the second half of each
vclk    clks    0   pulse(0 {vdd} 2n 30p 30p 3.97n 8n)
rclk    clks    clk 50
vseli   selis   0   pwl(0 0 128n 0 128.03n {vdd} 256n {vdd} 256.03n 0)
vselq   selqs   0   pwl(0 0 256n 0 256.03n {vdd})
vswap   swaps   0   pulse(0 {vdd} 64n 30p 30p 63.97n 128n)
rseli   selis   sel_i 50
rselq   selqs   sel_q 50
rswap   swaps   swap  50

xdut xp xn ip in qp qn sel_i sel_q swap clk dec vcc vdd vss dutycmp
cdec    dec     vss 5f

.ic v(xdut.avgp)={vcc-0.2} v(xdut.avgn)={vcc-0.2}
.ic v(xdut.held)=0 v(xdut.held_b)={vdd}

.control
set num_threads=1
let ok = 1

* ---------------------------------------------------------------- two sign patterns
* A select that picks the wrong input, or a swap that does not swap, fails one of the 12 reads.
foreach pattern 1 2
  if $pattern = 2
    alterparam isign = 1
    alterparam qsign = -1
  end
  reset
  tran 50p 384n
  let isign = 2*($pattern - 1.5)
  let qsign = -isign
  let expected = vector(6)
  let expected[0] = 1
  let expected[1] = 0
  let expected[2] = (1 + isign)/2
  let expected[3] = (1 - isign)/2
  let expected[4] = (1 + qsign)/2
  let expected[5] = (1 - qsign)/2
  let index = 0
  foreach at 60n 124n 188n 252n 316n 380n
    let reading = -99
    meas tran reading find v(dec) at=$at
    let bit = reading gt vdd[0]/2
    let ok = ok*(reading gt -1)*(bit eq expected[index])
    let index = index + 1
  end
end

echo "mux_ok = $&ok"
.endc

.end
