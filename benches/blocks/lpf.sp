* ------------------------------------------------------------------------------
* lpf.sp    Loop filter into the oscillator's tuning node
* ------------------------------------------------------------------------------
* Other corners: run the deck with slow.inc or fast.inc in place of tt.inc and
* the corner's name in place of tt in the control block.

.include tt.inc
.include lpf.spice
.include vco.spice
.include coil.sp

* ------------------------------------------------------------------ supplies and bias
vcc    vcc  0 {vcc}
vdd    vdd  0 {vdd}
ibias  vcc  vbt 100u
xmbias vbt  vbt 0 0 sg13_lv_nmos w=5u l=0.3u ng=2 m=1

* ------------------------------------------------------------------ band 15
* Each bit and its complement come from register outputs of about 2 kOhm.
vb0    d0   0 {vdd}
vb1    d1   0 {vdd}
vb2    d2   0 {vdd}
vb3    d3   0 {vdd}
vb4    d4   0 0
vb0n   dn0  0 0
vb1n   dn1  0 0
vb2n   dn2  0 0
vb3n   dn3  0 0
vb4n   dn4  0 {vdd}
rb0    d0   b0  2k
rb1    d1   b1  2k
rb2    d2   b2  2k
rb3    d3   b3  2k
rb4    d4   b4  2k
rb0n   dn0  b0n 2k
rb1n   dn1  b1n 2k
rb2n   dn2  b2n 2k
rb3n   dn3  b3n 2k
rb4n   dn4  b4n 2k

* ------------------------------------------------------------------ filter and oscillator
* The pump drives in as a current. A voltage drive gives the same transimpedance
* as v(vtune) over the current it delivers, and holds vtune at 0.45 V without a
* bias resistor across C1.
vin    in   0 dc 0.45 ac 1
xlpf   in   vtune 0 lpf
xcoil  lp   ln vcc 0 coil q=10
xvco   lp   ln vtune b0 b1 b2 b3 b4 b0n b1n b2n b3n b4n vbt vcc vdd 0 vco

.control
set num_threads=1
set corner = tt

* ------------------------------------------------------------------ tuning-node transimpedance
op
let vtune_v = v(vtune)
echo "vtune_v = $&vtune_v"

* The file name carries the 3 kOhm gate feed of slices 0 to 3, which the loop
* script reads.
ac dec 50 10k 1g
let zt   = v(vtune)/(-i(vin))
let zmag = mag(zt)
let h0   = 1 - v(xvco.vgp0)/v(vtune)
let h1   = 1 - v(xvco.vgp1)/v(vtune)
let h2   = 1 - v(xvco.vgp2)/v(vtune)
let h3   = 1 - v(xvco.vgp3)/v(vtune)
let h4   = 1 - v(xvco.vgp4)/v(vtune)
wrdata lpf_z_{$corner}_3000.txt zt h0 h1 h2 h3 h4

* ------------------------------------------------------------------ gate lag at 2 MHz
let lag0 = -180/pi*cph(h0)
let lag1 = -180/pi*cph(h1)
let lag2 = -180/pi*cph(h2)
let lag3 = -180/pi*cph(h3)
let lag4 = -180/pi*cph(h4)
meas ac lag0_deg find lag0 at=2e6
meas ac lag1_deg find lag1 at=2e6
meas ac lag2_deg find lag2 at=2e6
meas ac lag3_deg find lag3 at=2e6
meas ac lag4_deg find lag4 at=2e6

* ------------------------------------------------------------------ loop at 150 MHz/V without gate lag
let loop   = 600e-6*150e6*zt/(20*j(2*pi*frequency))
let lmag   = mag(loop)
let lphase = 180/pi*cph(loop)
let fc_hz  = -1
meas ac fc_hz    when lmag=1
meas ac phase_fc find lphase at=fc_hz
meas ac z_250m   find zmag at=250e6
if fc_hz > 0
  let fc_mhz = fc_hz/1e6
  let pm_deg = 180 + phase_fc
  echo "fc_mhz = $&fc_mhz"
  echo "phase_margin_deg = $&pm_deg"
else
  echo "unity-gain measure failed"
end
echo "z_250mhz_ohm = $&z_250m"
.endc
.end
