* lpf.sp    Loop filter transimpedance and open-loop testbench
* ------------------------------------------------------------------------------
* Loop values: N = 20, Kvco = 150 MHz/V, Icp = 200 uA, f_c = 2.0 MHz.
* Icp*R1 = 2*pi*N*f_c/Kvco = 1.68 V gives R1 = 8.4 kohm before C2 and the
* third pole are counted. Solving |G(f_c)| = 1 with them, for C1/C2 = 32, the
* zero at f_c/5 and the third pole at 30 f_c, gives the values below.
*
*   R1   9.03 kohm    C1   44.7 pF    zero         f_z  = 1/(2 pi R1 C1)          = 394 kHz
*                     C2   1.40 pF    second pole  f_p2 = (C1+C2)/(2 pi R1 C1 C2) = 13.0 MHz
*   R3   2.65 kohm    C3   1.02 pF    third pole   f_p3 = 1/(2 pi R3 C3)          = 59 MHz
*
* C2 and C3 include their wire estimates, and C3 includes 0.3 pF of varactor in
* the oscillator. The calculation gives f_c = 2.01 MHz and 62.4 degrees of
* phase margin.

.include tt.inc
.include lpf.spice

.param icp=200u kvco=150e6 ndiv=20

* ------------------------------------------------------------------ filter and load
iin   0 in dc 0 ac 1
xlpf  in vtune 0 lpf
* oscillator tuning node
xvar  vtune 0 cap_cmim w=14.1e-6 l=14.1e-6 m=1

.control
set num_threads=1

* ------------------------------------------------------------------ transimpedance
ac dec 50 1k 1g
let zt      = v(vtune)
let zmag    = mag(zt)
let loop    = 200e-6*150e6*zt/(20*j(2*pi*frequency))
let lmag    = mag(loop)
let lphase  = 180/pi*cph(loop)
let closed  = mag(loop/(1 + loop))
meas ac fc_hz    when lmag=1
meas ac phase_fc find lphase at=fc_hz
meas ac f3db_hz  when closed=0.7071 fall=last
meas ac z_ref    find zmag at=250e6
meas ac z_10k    find zmag at=10e3
let fc_mhz   = fc_hz/1e6
let pm_deg   = 180 + phase_fc
let f3db_mhz = f3db_hz/1e6
let zref_ohm = z_ref
echo "fc_mhz = $&fc_mhz"
echo "phase_margin_deg = $&pm_deg"
echo "closed_loop_3db_mhz = $&f3db_mhz"
echo "z_250mhz_ohm = $&zref_ohm"
.endc
.end
